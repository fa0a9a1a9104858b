* function probe @K@ (@SUBCKT@): the inputs step through the vectors of
* @VECTORS@, one every @HOLD@ s, edges 0-100% in @RAMP@ s; every output loaded with @LOAD@ F
V@K@pwr pwr@K@ 0 @VDD@
V@K@pb pb@K@ 0 @VDD@
V@K@gnd gn@K@ 0 0
V@K@nb nb@K@ 0 0
@SIDES@
X@K@ @PORTS@ @SUBCKT@
@LOADS@
