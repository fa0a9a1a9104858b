V@K@pwr pwr@K@ 0 @VDD@
V@K@pb pb@K@ 0 @VDD@
V@K@gnd gnd@K@ 0 0
V@K@nb nb@K@ 0 0
