C@K@l@N@ @NODE@ 0 @LOAD@
