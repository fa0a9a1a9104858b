* event probe @K@: @PIN@ rises at @T1@ s and falls at @T2@ s (20-80% slew @SLEW@ s,
* ramp @RAMP@ s), the other inputs at @SIDE@; loads @LOADTEXT@
@SUPPLIES@
V@K@in @IN@ 0 PWL(0 0 @T1@ 0 @T1E@ @VDD@ @T2@ @VDD@ @T2E@ 0)
@SIDES@
X@K@ @PORTS@ @SUBCKT@
@LOADS@
* input 50% crossings of each edge
.meas tran @K@_i50a WHEN v(@IN@)=@V50@ RISE=1
.meas tran @K@_i50b WHEN v(@IN@)=@V50@ FALL=1
* charge from VPWR and VPB over each edge's window
.meas tran @K@_qpwra INTEG i(V@K@pwr) FROM=@T1@ TO=@T2@
.meas tran @K@_qpba INTEG i(V@K@pb) FROM=@T1@ TO=@T2@
.meas tran @K@_qpwrb INTEG i(V@K@pwr) FROM=@T2@ TO=@TEND@
.meas tran @K@_qpbb INTEG i(V@K@pb) FROM=@T2@ TO=@TEND@
@OUTS@
