* pair
.subckt pair PAD VDDIO VSS
XDUP PAD VDDIO sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=40.5
XDDN VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=15 perim=121.5
.ends pair
