* pnp_dummy: written by sicmatch 0.2 from the call
* sic::pnparray -dev pnp_05v5 -n 8 -pattern 1-in-8 -dummies 1 -emitter 3p40 -name pnp_dummy
.subckt pnp_dummy E1 E8 B C
XQD_0 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_1 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_2 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_3 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_4 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_5 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_6 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_7 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_8 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_9 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_10 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_11 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_12 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_13 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_14 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_15 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_16 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_17 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_18 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_19 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_20 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_21 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_22 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_23 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_24 C B B sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_dummy
