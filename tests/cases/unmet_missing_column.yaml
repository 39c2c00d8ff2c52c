# a row without its measured value
rows:
  - figure: area, geomean ours / hvl
    target: "<= 1.85x"
    where: "reports/kit_compare.md"
    issue: 15
