* pnp_1in24: written by sicmatch 0.2 from the call
* sic::pnparray -dev pnp_05v5 -n 24 -pattern 1-in-24 -dummies 0 -emitter 3p40 -name pnp_1in24
.subckt pnp_1in24 E1 E24 B C
XQN_0 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_1 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_2 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_3 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_4 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_5 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_6 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_7 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_8 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_9 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_10 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_11 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_12 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_13 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_14 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_15 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_16 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_17 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_18 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_19 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_20 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_21 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_22 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_23 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_24 C B E24 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_1in24
