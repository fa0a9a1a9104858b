* @K@: input 50% crossings of each edge, charge from VPWR and VPB over each edge's window
meas tran @K@_i50a WHEN v(@IN@)=@V50@ RISE=1
meas tran @K@_i50b WHEN v(@IN@)=@V50@ FALL=1
meas tran @K@_qpwra INTEG i(vpwr) FROM=@T1@ TO=@T2@
meas tran @K@_qpba INTEG i(vpb) FROM=@T1@ TO=@T2@
meas tran @K@_qpwrb INTEG i(vpwr) FROM=@T2@ TO=@TEND@
meas tran @K@_qpbb INTEG i(vpb) FROM=@T2@ TO=@TEND@
