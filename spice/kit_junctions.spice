* kit junction card for the isolated p-wells over deep n-well

* corner scaling, as the combined kit scales its own pw2dn card
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/3.8945e-4}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}

* signoff calls every kit device as a subcircuit, so the card gets a wrapper of its own name
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor a c area=1 perim=1
D1 a c sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={perim}
.ends sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor
