* pole_pair.sp : one node pair of the compiled pole model, nodes held
.option num_threads=1

.model pair lowifpole_pole_va
+ load_centre=0.4 load_scale=0.2 load_ymax=0.12
+ re_c0={re_c0} re_c1={re_c1}
+ neg_c0={neg_c0} neg_c1={neg_c1} neg_a0={neg_a0}
+ im_c0={im_c0} im_c1=0 im_a0={im_a0}
+ in_centre=0.45 in_scale=0.1 in_reference=0.8 in_ymax=0.25
+ in_c0={in_c0} in_c1=1 in_a0={in_a0}
+ c_node=1p c_input=2p c_gate=0.5p r_bias=600k
+ {branches}

vsupply vdd 0 dc 1.2
vbias   vbp 0 dc 0.75
voip    oip 0 dc 0.4 ac 1
voin    oin 0 dc 0.4 ac {ac_oin}
voqp    oqp 0 dc 0.4
voqn    oqn 0 dc 0.4
vcip    cip 0 dc 0.4
vcin    cin 0 dc 0.4
vcqp    cqp 0 dc 0.4
vcqn    cqn 0 dc 0.4
vinip   inip 0 dc 0.6
vinin   inin 0 dc 0.6
vinqp   inqp 0 dc 0.6
vinqn   inqn 0 dc 0.6

vwide   wide 0 dc {wide}

npole inip inin inqp inqn oip oin oqp oqn cip cin cqp cqn 0 0 0 0 vbp wide vdd 0 pair

.control
op
ac lin 1 {freq} {freq}
write {raw} i(voip)
.endc
.end
