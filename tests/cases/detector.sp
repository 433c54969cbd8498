* detector.sp : compiled detector model under a known tone and chop
.option num_threads=1 method=gear reltol=1e-4

.model probe lowifpole_detector_va {parameters}

vsupply vdd     0 dc 1.2
vbias   bias    0 dc 0.5
ven     en      0 dc {en}
vclock  clk_cmp 0 dc 0
vreset  rst     0 pwl(0 1.2 {start} 1.2 {start_edge} 0)
vsensep sense_p 0 dc 0.6 sin(0.6 {half} 2meg 0 0 {phase})
vsensen sense_n 0 dc 0.6 sin(0.6 {half} 2meg 0 0 {opposite})
vdummyp dummy_p 0 dc 0.6
vdummyn dummy_n 0 dc 0.6
vchop   {chop}   0 pulse(0 1.2 0 1n 1n 249n 500n)
vchopb  {chop_b} 0 pulse(1.2 0 0 1n 1n 249n 500n)

ndut sense_p sense_n dummy_p dummy_n chop chop_b rst clk_cmp en decision bias vdd 0 probe

.control
tran 1n {stop} 0 2n
write {raw} v(ndut#integral) v(decision)
.endc
.end
