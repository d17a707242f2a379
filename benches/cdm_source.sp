* cdm_source: the CDM source alone, discharged into a shorted pin
.param vcdm=500

VCDM plate pogo pwl(0 0 10p {vcdm})
CBODY plate 0 4p
RDIS pogo arc 150
LDIS arc pin 50n
VPIN 0 pin 0

.control
set num_threads=1
tran 1p 5n 0 1p
meas tran peak max i(vpin)
meas tran plate_v find v(plate) at=1n
meas tran pogo_v find v(pogo) at=1n
let low = 0.1 * peak
let high = 0.9 * peak
let half = 0.5 * peak
meas tran t10 when i(vpin)=$&low rise=1
meas tran t90 when i(vpin)=$&high rise=1
meas tran t50r when i(vpin)=$&half rise=1
meas tran t50f when i(vpin)=$&half fall=1
let source_peak_a = peak
let source_peak_2kv_a = peak * 2000 / (plate_v - pogo_v)
let source_rise_ps = (t90 - t10) * 1e12
let source_width_ps = (t50f - t50r) * 1e12
print source_peak_a source_peak_2kv_a source_rise_ps source_width_ps
.endc
.end
