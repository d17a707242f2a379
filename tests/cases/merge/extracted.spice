* pair, extracted by Magic
.subckt pair PAD VDDIO VSS
X0 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=40.5 area=5
X1 PAD VDDIO sky130_fd_pr__diode_pd2nw_05v5 perim=40.5 area=5
X2 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=40.5 area=5
X3 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=40.5 area=5
Cw0 PAD VSS 1.3e-13
.ends pair
