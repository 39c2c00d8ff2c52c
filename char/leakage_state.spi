@alter@
op
let @tag@ = -i(VPWR)
print @tag@
