* Temperature coefficients, for tests/extract.test
.param   tc1rl1=   6.045e-4
.param   tc2rl1=  -3.693e-7
.param   tc1sky130_fd_pr__res_generic_m1=   3.179e-3
.param   tc2sky130_fd_pr__res_generic_m1=   3.094e-7
.param   tc1rvia=  1.081e-3
.param   tc2rvia= -1.903e-7
