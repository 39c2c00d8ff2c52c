# a spec whose delay range is upside down
name: drvhv_inv_1
spec:
  tphl_ns: {min: 0.3, typ: 0.2, max: 0.1}
