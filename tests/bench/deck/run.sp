* @K@: @WHAT@
@ALTER@
reset
tran @TSTEP@ @TSTOP@ 0 @TMAX@
