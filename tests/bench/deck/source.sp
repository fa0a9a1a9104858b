V@N@ s_@N@ 0 PWL(0 {v0_@N@} {t1} {v0_@N@} {t1e} {v1_@N@} {t2} {v1_@N@} {t2e} {v0_@N@})
R@N@ s_@N@ i_@N@ {r_@N@}
