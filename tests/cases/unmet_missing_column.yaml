# a row without its measured value
rows:
  - figure: area, geomean ours / hvl
    target: "<= 1.85x"
    where: "issue 15"
    issue: 15
