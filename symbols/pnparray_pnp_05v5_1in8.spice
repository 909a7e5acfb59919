* pnparray_pnp_05v5_1in8: written by sicmatch 0.2 from the call
* sic::pnparray -dev pnp_05v5 -n 8 -pattern 1-in-8 -dummies 0 -emitter 3p40 -name pnparray_pnp_05v5_1in8
.subckt pnparray_pnp_05v5_1in8 E1 E8 B C
XQN_0 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_1 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_2 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_3 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_4 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_5 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_6 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_7 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_8 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnparray_pnp_05v5_1in8
