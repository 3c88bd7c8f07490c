Bias levels from power-up, fast and slow supply ramps

* ramp copy a in 5 ns and copy b over 138 ns, the two power-ups of the stage
.param tslow=137.84375n
Vddaa vddaa 0 PWL(0 0 5n {vdd})
Vddda vddda 0 PWL(0 0 5n {vddd})
Vddab vddab 0 PWL(0 0 {tslow} {vdd})
Vdddb vdddb 0 PWL(0 0 {tslow} {vddd})
Vss vss 0 0
Ibiasa vddaa ibiasa 10u
Ibiasb vddab ibiasb 10u

Xbiasa ibiasa vcma vcm_ba vcba ib_otaa ib_cmpha ib_cmpla ib_srcpa ib_srcna vddaa vss bias
Xbiasb ibiasb vcmb vcm_bb vcbb ib_otab ib_cmphb ib_cmplb ib_srcpb ib_srcnb vddab vss bias

* load the other bias outputs with diodes
Xdotaa ib_otaa ib_otaa vss vss sg13_lv_nmos w=4u l=4u ng=1
Xdcmpha ib_cmpha ib_cmpha vss vss sg13_lv_nmos w=4u l=4u ng=1
Xdcmpla ib_cmpla ib_cmpla vss vss sg13_lv_nmos w=4u l=4u ng=1
Xdotab ib_otab ib_otab vss vss sg13_lv_nmos w=4u l=4u ng=1
Xdcmphb ib_cmphb ib_cmphb vss vss sg13_lv_nmos w=4u l=4u ng=1
Xdcmplb ib_cmplb ib_cmplb vss vss sg13_lv_nmos w=4u l=4u ng=1

* idle the shift source in Y mode at codes 16 and 16, its currents meeting on vcm_b
Vvg vg 0 0.67
Xsrca vg vg vcm_ba vss vddda vss vddda vddda vss vss vss vss vss vddda vss vss vss vss vddda
+ ib_srcpa ib_srcna vddaa vss cmrs_source
Xsrcb vg vg vcm_bb vss vdddb vss vdddb vdddb vss vss vss vss vss vdddb vss vss vss vss vdddb
+ ib_srcpb ib_srcnb vddab vss cmrs_source

.save v(vcma) v(vcm_ba) v(vcba) v(vcmb) v(vcm_bb) v(vcbb)
.option method=gear reltol=1e-4
.tran 10p 600n 0 100p uic

.control
run

* take the final values at the end of the run
meas tran vcma_end avg v(vcma) from=560n to=600n
meas tran vcm_ba_end avg v(vcm_ba) from=560n to=600n
meas tran vcba_end avg v(vcba) from=560n to=600n
meas tran vcmb_end avg v(vcmb) from=560n to=600n
meas tran vcm_bb_end avg v(vcm_bb) from=560n to=600n
meas tran vcbb_end avg v(vcbb) from=560n to=600n
if vcma_end < 0.5
  echo "ERROR: vcm of the fast ramp did not start"
  quit 1
end
if vcmb_end < 0.5
  echo "ERROR: vcm of the slow ramp did not start"
  quit 1
end

* measure the fast ramp from 130 ns on
let fast = time ge 130n
let dev_vcma = 1000 * vecmax(abs(v(vcma) - vcma_end) * fast)
let dev_vcm_ba = 1000 * vecmax(abs(v(vcm_ba) - vcm_ba_end) * fast)
let dev_vcba = 1000 * vecmax(abs(v(vcba) - vcba_end) * fast)

* measure the slow ramp from 190 ns on, the end of the init conversion
let slow = time ge 190n
let dev_vcmb = 1000 * vecmax(abs(v(vcmb) - vcmb_end) * slow)
let dev_vcm_bb = 1000 * vecmax(abs(v(vcm_bb) - vcm_bb_end) * slow)
let dev_vcbb = 1000 * vecmax(abs(v(vcbb) - vcbb_end) * slow)

* report
let vcm_mv = 1000 * vcma_end
let vcm_b_mv = 1000 * vcm_ba_end
let vcb_mv = 1000 * vcba_end
echo "vcm_mv = $&vcm_mv"
echo "vcm_b_mv = $&vcm_b_mv"
echo "vcb_mv = $&vcb_mv"
echo "fast_vcm_dev_after_130ns_mv = $&dev_vcma"
echo "fast_vcm_b_dev_after_130ns_mv = $&dev_vcm_ba"
echo "fast_vcb_dev_after_130ns_mv = $&dev_vcba"
echo "slow_vcm_dev_after_190ns_mv = $&dev_vcmb"
echo "slow_vcm_b_dev_after_190ns_mv = $&dev_vcm_bb"
echo "slow_vcb_dev_after_190ns_mv = $&dev_vcbb"
.endc

.end
