* ----------------------------------------------------------------------------
* lowifpole_inject.sp : calibration injection drivers and input hold
* ----------------------------------------------------------------------------

.subckt lowifpole_inject inip inin inqp inqn sq_i sq_ib sq_q sq_qb
+ inj_ip inj_in inj_qp inj_qn cal_en wide wide_en vdd vss

* ============================================================================
* Injection inverters
* ============================================================================
* Each drives about 1 fF of series MIM and its wire, so minimum devices do.
* The inputs are crossed so that inj_ip follows sq_i and inj_qp follows sq_q,
* and the stimulus is a positive sequence (Q lags I).
xdrive_ip_p   inj_ip  sq_ib  vdd  vdd   sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xdrive_ip_n   inj_ip  sq_ib  vss  vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xdrive_in_p   inj_in  sq_i   vdd  vdd   sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xdrive_in_n   inj_in  sq_i   vss  vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xdrive_qp_p   inj_qp  sq_qb  vdd  vdd   sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xdrive_qp_n   inj_qp  sq_qb  vss  vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xdrive_qn_p   inj_qn  sq_q   vdd  vdd   sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xdrive_qn_n   inj_qn  sq_q   vss  vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* ============================================================================
* Input hold
* ============================================================================
* The PMOS carries the gate. At slow_cold its source sits 0.48 V below
* vdd at the mixer's 0.6 V, and the NMOS, with 0.6 V of back bias, gives
* almost nothing there (160 kOhm for 10 um). 160 um keeps R_on under
* 500 ohm. The NMOS halves R_on at tt and fast_hot.
xhold_inv_p   cal_en_b  cal_en  vdd  vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xhold_inv_n   cal_en_b  cal_en  vss  vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1

xhold_i_p     inip  cal_en_b  inin  vdd   sg13_lv_pmos  w=160u  l=0.13u  ng=32
xhold_i_n     inip  cal_en    inin  vss   sg13_lv_nmos  w=20u   l=0.13u  ng=4
xhold_q_p     inqp  cal_en_b  inqn  vdd   sg13_lv_pmos  w=160u  l=0.13u  ng=32
xhold_q_n     inqp  cal_en    inqn  vss   sg13_lv_nmos  w=20u   l=0.13u  ng=4

* ============================================================================
* Mode gate
* ============================================================================
* wide_en = wide and not cal_en. A search in wide mode would read every trial
* as a lead and leave code 0, so the calibration holds the poles narrow.
* Minimum devices, since wide_en only drives the poles' two gate inverters.
xmode_inv_p   wide_b   wide     vdd     vdd   sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xmode_inv_n   wide_b   wide     vss     vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xmode_nor_pa  nor_mid  wide_b   vdd     vdd   sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
xmode_nor_pb  wide_en  cal_en   nor_mid vdd   sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
xmode_nor_na  wide_en  wide_b   vss     vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xmode_nor_nb  wide_en  cal_en   vss     vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* ============================================================================
* Estimated wire loads
* ============================================================================
cwire_ip      inj_ip    vss   1f
cwire_in      inj_in    vss   1f
cwire_qp      inj_qp    vss   1f
cwire_qn      inj_qn    vss   1f
cwire_cal_en  cal_en_b  vss   5f
cwire_wide_en wide_en   vss   20f

.ends lowifpole_inject
