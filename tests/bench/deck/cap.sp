* capacitance probe @K@: @PIN@ driven through @R@ ohm by a ramp (rise at @T1@ s,
* fall at @T2@ s, 0-100% in @RAMP@ s); the other inputs at @SIDE@; loads @LOADTEXT@
@SUPPLIES@
V@K@src src@K@ 0 PWL(0 0 @T1@ 0 @T1E@ @VDD@ @T2@ @VDD@ @T2E@ 0)
R@K@ src@K@ @IN@ @R@
@SIDES@
X@K@ @PORTS@ @SUBCKT@
@LOADS@
* lag of the pin's 50% crossing behind the source's, each edge
.meas tran @K@_lagr TRIG v(src@K@) VAL=@V50@ RISE=1 TARG v(@IN@) VAL=@V50@ RISE=1
.meas tran @K@_lagf TRIG v(src@K@) VAL=@V50@ FALL=1 TARG v(@IN@) VAL=@V50@ FALL=1
