* Stand-in fet parameters, corner fs
.param sw_tox_lv_corner = {4.148e-09+corner_factor*0.0}
.param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
.param sw_activecd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,5e-09,1)
.param sw_nsd_pw_cj = {0.00135+corner_factor*0.00029} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_psd_nw_cj = {0.0007408+corner_factor*-7.29e-05} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.03}
.param sw_vth0_sky130_fd_pr__pfet_01v8 = {0.0+corner_factor*0.037}
