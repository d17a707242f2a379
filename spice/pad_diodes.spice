* pad_diodes: diode pair from a signal pad to the I/O rails
.subckt pad_diodes PAD VDDIO VSS

* up diode: 10 p+ stripes of 20 x 0.25 um in the n-well, 0.25 um being the narrowest that holds a contact row
* 400 um of edge facing the n-well taps keeps the spreading resistance under 0.91 Ohm at the high sheet
XDUP PAD VDDIO sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=405

* down diode: 29 n+ stripes of 20 x 0.25 um between substrate taps
* 1,160 um of facing edge gives 1.02 Ohm in the p-well, whose sheet is 4.6 times the n-well's, so its
* drop at 1.33 A cold matches the up diode's and it carries no capacitance beyond that
XDDN VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=145 perim=1174.5
.ends pad_diodes
