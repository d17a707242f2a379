* pad: the diode pair with its well spreading resistances
.subckt pad PAD VDDIO VSS
XPAIR PAD UPW VSSW pad_diodes

* Estimates, not extracted: Magic extracts the diodes' capacitance only. Each is the well sheet
* resistance times the 0.27 um tap gap over the drawn facing edge (design description, Pad diodes).
* n-well at the high corner, 1,350 Ohm/sq x 0.27 um / 400 um
RUPW UPW VDDIO 0.91
* p-well, 4,400 Ohm/sq x 0.27 um / 1,160 um
RDNW VSSW VSS 1.02
.ends pad
