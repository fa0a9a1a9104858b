C@N@ @NODE@ 0 {@PARAM@}
