* trigger_core: ladder, detector and on-time stage
.subckt trigger_core VDDIO VX VSS DET VMID GHI GLOW
XLAD VDDIO VX VSS ladder
XDET VDDIO VX DET PULSE detector
XONT VDDIO VX VSS DET PULSE VMID GHI GLOW ontime
.ends trigger_core
