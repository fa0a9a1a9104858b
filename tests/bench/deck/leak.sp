* @K@: leakage with the inputs at @STATE@ (operating point, gmin 1e-15)
@ALTER@
reset
op
let @K@_ipwr = i(vpwr)
let @K@_ipb = i(vpb)
@OUTLETS@
print @K@_ipwr @K@_ipb @OUTNAMES@
