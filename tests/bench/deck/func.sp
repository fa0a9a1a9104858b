* function probe @K@ (@SUBCKT@): the inputs step through the vectors of
* @VECTORS@, one every @HOLD@ s, edges 0-100% in @RAMP@ s; every output loaded with @LOAD@ F
@SUPPLIES@
@SIDES@
X@K@ @PORTS@ @SUBCKT@
@LOADS@
