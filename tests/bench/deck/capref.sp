* reference @K@: a linear @CREF@ F capacitor driven through @R@ ohm like the
* capacitance probe's pin, to prove the lag-to-capacitance inversion
V@K@src src@K@ 0 PWL(0 0 {t1} 0 {t1e} @VDD@ {t2} @VDD@ {t2e} 0)
R@K@ src@K@ in@K@ @R@
C@K@ref in@K@ 0 @CREF@
