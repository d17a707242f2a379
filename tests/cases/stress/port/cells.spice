* ladder cell, the lower device drains into gnd
.subckt ladder top mid bot params: stack=2
XMP1 top mid mid top sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 mid gate gnd bot sky130_fd_pr__nfet_01v8_lvt w = 1 l = {0.15 * stack}
rg gate bot 1meg $ keeps the gate defined
.ends ladder
