* the probe cell: one copy, every input from its own source through a
* resistor (a short but for the capacitance probe), every output loaded; the
* runs below set levels, edges, resistors and loads with alterparam
.param t1=1e-10 t1e=2e-10 t2=3e-10 t2e=4e-10 @PARAMS@
Vpwr pwr 0 @VDD@
Vpb pb 0 @VDD@
Vgnd gn 0 0
Vnb nb 0 0
@SOURCES@
X1 @PORTS@ @SUBCKT@
@LOADS@
