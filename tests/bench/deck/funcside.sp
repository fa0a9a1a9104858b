V@K@s@N@ @NODE@ 0 @LEVEL@
