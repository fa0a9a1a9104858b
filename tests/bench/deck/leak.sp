* leakage probe @K@: inputs at @STATE@, static (read at the operating point)
@SUPPLIES@
@SIDES@
X@K@ @PORTS@ @SUBCKT@
