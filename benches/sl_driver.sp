* frame-match search-line driver bench: fm_sl_driver on the extracted column from sleep through wake, flips and sleep entry

.param edge=50p
.param t_cycle=5n t_rst=1.5n t_key=50p t_eq_on=0 t_eq=0.65n
.param t_wake=2n t_ramp=1n
.param t_s1=5n
.param t_s2={t_s1+t_cycle} t_s3={t_s1+2*t_cycle} t_s4={t_s1+3*t_cycle} t_s5={t_s1+4*t_cycle}
.param t_sleep={t_s1+5*t_cycle}
.param t_end={t_sleep+3n}
.param t_csl1=0.5n t_csl2=2.5n t_csl_ramp=0.3n

.options klu noopiter

* DRIVERS
* Driver A flips its column every search, driver B keeps its key, and the
* twin of A has no column: its VDDP energy is subtracted from A's.
xdrv_a k_a m eq pg_en_b sl1_a sl2_a vddp_a vdd_rail 0 fm_sl_driver
xdrv_b k_b m eq pg_en_b sl1_b sl2_b vddp_b vdd_rail 0 fm_sl_driver
xdrv_twin k_a m eq pg_en_b sl1_twin sl2_twin vddp_twin vdd_rail 0 fm_sl_driver

* COLUMNS
* Ports: WL0 ML0 to WL16 ML16, then BL1 SL1 BL1B BL2B SL2 BL2 VDD VSS. The
* matchlines are held at VSS as MLRST holds them, and the word and bit lines
* are low. Column C has no driver; it is charged from sources for C_SL.
xcol_a 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 sl1_a 0 0 sl2_a 0 vdd_rail 0 fm_sl_column
xcol_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 sl1_b 0 0 sl2_b 0 vdd_rail 0 fm_sl_column
xcol_c 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 sl1_c 0 0 sl2_c 0 vdd_rail 0 fm_sl_column

* SUPPLIES
* The always-on rail is not called vdd (ngspice-45 turns a node named like a
* parameter into "{vdd}" inside a large subcircuit call). VDDP is off until
* t_wake, ramps up while PG_EN_B releases the clamps, and ramps down again
* at t_sleep as PG_EN_B rises.
vvdd vdd_rail 0 {vdd}
vpg_en_b pg_en_b 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+edge} 0 {t_sleep} 0 {t_sleep+edge} {vdd})

* Each driver has a VDDP source of its own, read directly. With 0 V meters
* in series with the sources, here and on column C's lines, ngspice took
* about 25 Newton iterations a time step on the extracted columns whose
* storage .ic sets, and a tt_nom run did not end in 30 minutes.
vvddp_a vddp_a 0 pwl(0 0 {t_wake} 0 {t_wake+t_ramp} {vdd} {t_sleep} {vdd} {t_sleep+t_ramp} 0)
vvddp_b vddp_b 0 pwl(0 0 {t_wake} 0 {t_wake+t_ramp} {vdd} {t_sleep} {vdd} {t_sleep+t_ramp} 0)
vvddp_twin vddp_twin 0 pwl(0 0 {t_wake} 0 {t_wake+t_ramp} {vdd} {t_sleep} {vdd} {t_sleep+t_ramp} 0)

* SEARCH CONTROL
* MLRST is the timing reference only. EQ pulses early in MLRST in the first
* three searches and stays low in the fourth and fifth.
vmlrst mlrst 0 pulse(0 {vdd} {t_s1} {edge} {edge} {t_rst-edge} {t_cycle})
veq eq 0 pwl(0 0
+ {t_s1+t_eq_on} 0 {t_s1+t_eq_on+edge} {vdd} {t_s1+t_eq_on+t_eq} {vdd} {t_s1+t_eq_on+t_eq+edge} 0
+ {t_s2+t_eq_on} 0 {t_s2+t_eq_on+edge} {vdd} {t_s2+t_eq_on+t_eq} {vdd} {t_s2+t_eq_on+t_eq+edge} 0
+ {t_s3+t_eq_on} 0 {t_s3+t_eq_on+edge} {vdd} {t_s3+t_eq_on+t_eq} {vdd} {t_s3+t_eq_on+t_eq+edge} 0)

* KEYS
* search    1      2      3      4      5
* K of A    1      0      1      0      1
* EQ        pulse  pulse  pulse  low    low
* K of B    1      1      1      1      1
* M is high through sleep and wake, so both lines stay at VSS until the first
* key, and falls with it. Each key is applied t_key after MLRST rises, while
* EQ is high.
vk_a k_a 0 pwl(0 {vdd}
+ {t_s2+t_key} {vdd} {t_s2+t_key+edge} 0 {t_s3+t_key} 0 {t_s3+t_key+edge} {vdd}
+ {t_s4+t_key} {vdd} {t_s4+t_key+edge} 0 {t_s5+t_key} 0 {t_s5+t_key+edge} {vdd})
vk_b k_b 0 {vdd}
vm m 0 pwl(0 {vdd} {t_s1+t_key} {vdd} {t_s1+t_key+edge} 0)

* COLUMN CAPACITANCE
* SL1 of column C is ramped while its SL2 is held at VSS, then SL2 while SL1
* is held at vdd, each read at its own source.
vcsl1 sl1_c 0 pwl(0 0 {t_csl1} 0 {t_csl1+t_csl_ramp} {vdd})
vcsl2 sl2_c 0 pwl(0 0 {t_csl2} 0 {t_csl2+t_csl_ramp} {vdd})

* STORED DATA
* rows 0 to 15 hold 1 0 X in turn, row 16 (the replica row) holds X
.ic v(xcol_a.xr0c0.d1)={vdd} v(xcol_a.xr0c0.d1b)=0 v(xcol_a.xr0c0.d2)=0 v(xcol_a.xr0c0.d2b)={vdd}
.ic v(xcol_a.xr1c0.d1)=0 v(xcol_a.xr1c0.d1b)={vdd} v(xcol_a.xr1c0.d2)={vdd} v(xcol_a.xr1c0.d2b)=0
.ic v(xcol_a.xr2c0.d1)=0 v(xcol_a.xr2c0.d1b)={vdd} v(xcol_a.xr2c0.d2)=0 v(xcol_a.xr2c0.d2b)={vdd}
.ic v(xcol_a.xr3c0.d1)={vdd} v(xcol_a.xr3c0.d1b)=0 v(xcol_a.xr3c0.d2)=0 v(xcol_a.xr3c0.d2b)={vdd}
.ic v(xcol_a.xr4c0.d1)=0 v(xcol_a.xr4c0.d1b)={vdd} v(xcol_a.xr4c0.d2)={vdd} v(xcol_a.xr4c0.d2b)=0
.ic v(xcol_a.xr5c0.d1)=0 v(xcol_a.xr5c0.d1b)={vdd} v(xcol_a.xr5c0.d2)=0 v(xcol_a.xr5c0.d2b)={vdd}
.ic v(xcol_a.xr6c0.d1)={vdd} v(xcol_a.xr6c0.d1b)=0 v(xcol_a.xr6c0.d2)=0 v(xcol_a.xr6c0.d2b)={vdd}
.ic v(xcol_a.xr7c0.d1)=0 v(xcol_a.xr7c0.d1b)={vdd} v(xcol_a.xr7c0.d2)={vdd} v(xcol_a.xr7c0.d2b)=0
.ic v(xcol_a.xr8c0.d1)=0 v(xcol_a.xr8c0.d1b)={vdd} v(xcol_a.xr8c0.d2)=0 v(xcol_a.xr8c0.d2b)={vdd}
.ic v(xcol_a.xr9c0.d1)={vdd} v(xcol_a.xr9c0.d1b)=0 v(xcol_a.xr9c0.d2)=0 v(xcol_a.xr9c0.d2b)={vdd}
.ic v(xcol_a.xr10c0.d1)=0 v(xcol_a.xr10c0.d1b)={vdd} v(xcol_a.xr10c0.d2)={vdd} v(xcol_a.xr10c0.d2b)=0
.ic v(xcol_a.xr11c0.d1)=0 v(xcol_a.xr11c0.d1b)={vdd} v(xcol_a.xr11c0.d2)=0 v(xcol_a.xr11c0.d2b)={vdd}
.ic v(xcol_a.xr12c0.d1)={vdd} v(xcol_a.xr12c0.d1b)=0 v(xcol_a.xr12c0.d2)=0 v(xcol_a.xr12c0.d2b)={vdd}
.ic v(xcol_a.xr13c0.d1)=0 v(xcol_a.xr13c0.d1b)={vdd} v(xcol_a.xr13c0.d2)={vdd} v(xcol_a.xr13c0.d2b)=0
.ic v(xcol_a.xr14c0.d1)=0 v(xcol_a.xr14c0.d1b)={vdd} v(xcol_a.xr14c0.d2)=0 v(xcol_a.xr14c0.d2b)={vdd}
.ic v(xcol_a.xr15c0.d1)={vdd} v(xcol_a.xr15c0.d1b)=0 v(xcol_a.xr15c0.d2)=0 v(xcol_a.xr15c0.d2b)={vdd}
.ic v(xcol_a.xr16c0.d1)=0 v(xcol_a.xr16c0.d1b)={vdd} v(xcol_a.xr16c0.d2)=0 v(xcol_a.xr16c0.d2b)={vdd}
.ic v(xcol_b.xr0c0.d1)={vdd} v(xcol_b.xr0c0.d1b)=0 v(xcol_b.xr0c0.d2)=0 v(xcol_b.xr0c0.d2b)={vdd}
.ic v(xcol_b.xr1c0.d1)=0 v(xcol_b.xr1c0.d1b)={vdd} v(xcol_b.xr1c0.d2)={vdd} v(xcol_b.xr1c0.d2b)=0
.ic v(xcol_b.xr2c0.d1)=0 v(xcol_b.xr2c0.d1b)={vdd} v(xcol_b.xr2c0.d2)=0 v(xcol_b.xr2c0.d2b)={vdd}
.ic v(xcol_b.xr3c0.d1)={vdd} v(xcol_b.xr3c0.d1b)=0 v(xcol_b.xr3c0.d2)=0 v(xcol_b.xr3c0.d2b)={vdd}
.ic v(xcol_b.xr4c0.d1)=0 v(xcol_b.xr4c0.d1b)={vdd} v(xcol_b.xr4c0.d2)={vdd} v(xcol_b.xr4c0.d2b)=0
.ic v(xcol_b.xr5c0.d1)=0 v(xcol_b.xr5c0.d1b)={vdd} v(xcol_b.xr5c0.d2)=0 v(xcol_b.xr5c0.d2b)={vdd}
.ic v(xcol_b.xr6c0.d1)={vdd} v(xcol_b.xr6c0.d1b)=0 v(xcol_b.xr6c0.d2)=0 v(xcol_b.xr6c0.d2b)={vdd}
.ic v(xcol_b.xr7c0.d1)=0 v(xcol_b.xr7c0.d1b)={vdd} v(xcol_b.xr7c0.d2)={vdd} v(xcol_b.xr7c0.d2b)=0
.ic v(xcol_b.xr8c0.d1)=0 v(xcol_b.xr8c0.d1b)={vdd} v(xcol_b.xr8c0.d2)=0 v(xcol_b.xr8c0.d2b)={vdd}
.ic v(xcol_b.xr9c0.d1)={vdd} v(xcol_b.xr9c0.d1b)=0 v(xcol_b.xr9c0.d2)=0 v(xcol_b.xr9c0.d2b)={vdd}
.ic v(xcol_b.xr10c0.d1)=0 v(xcol_b.xr10c0.d1b)={vdd} v(xcol_b.xr10c0.d2)={vdd} v(xcol_b.xr10c0.d2b)=0
.ic v(xcol_b.xr11c0.d1)=0 v(xcol_b.xr11c0.d1b)={vdd} v(xcol_b.xr11c0.d2)=0 v(xcol_b.xr11c0.d2b)={vdd}
.ic v(xcol_b.xr12c0.d1)={vdd} v(xcol_b.xr12c0.d1b)=0 v(xcol_b.xr12c0.d2)=0 v(xcol_b.xr12c0.d2b)={vdd}
.ic v(xcol_b.xr13c0.d1)=0 v(xcol_b.xr13c0.d1b)={vdd} v(xcol_b.xr13c0.d2)={vdd} v(xcol_b.xr13c0.d2b)=0
.ic v(xcol_b.xr14c0.d1)=0 v(xcol_b.xr14c0.d1b)={vdd} v(xcol_b.xr14c0.d2)=0 v(xcol_b.xr14c0.d2b)={vdd}
.ic v(xcol_b.xr15c0.d1)={vdd} v(xcol_b.xr15c0.d1b)=0 v(xcol_b.xr15c0.d2)=0 v(xcol_b.xr15c0.d2b)={vdd}
.ic v(xcol_b.xr16c0.d1)=0 v(xcol_b.xr16c0.d1b)={vdd} v(xcol_b.xr16c0.d2)=0 v(xcol_b.xr16c0.d2b)={vdd}
.ic v(xcol_c.xr0c0.d1)={vdd} v(xcol_c.xr0c0.d1b)=0 v(xcol_c.xr0c0.d2)=0 v(xcol_c.xr0c0.d2b)={vdd}
.ic v(xcol_c.xr1c0.d1)=0 v(xcol_c.xr1c0.d1b)={vdd} v(xcol_c.xr1c0.d2)={vdd} v(xcol_c.xr1c0.d2b)=0
.ic v(xcol_c.xr2c0.d1)=0 v(xcol_c.xr2c0.d1b)={vdd} v(xcol_c.xr2c0.d2)=0 v(xcol_c.xr2c0.d2b)={vdd}
.ic v(xcol_c.xr3c0.d1)={vdd} v(xcol_c.xr3c0.d1b)=0 v(xcol_c.xr3c0.d2)=0 v(xcol_c.xr3c0.d2b)={vdd}
.ic v(xcol_c.xr4c0.d1)=0 v(xcol_c.xr4c0.d1b)={vdd} v(xcol_c.xr4c0.d2)={vdd} v(xcol_c.xr4c0.d2b)=0
.ic v(xcol_c.xr5c0.d1)=0 v(xcol_c.xr5c0.d1b)={vdd} v(xcol_c.xr5c0.d2)=0 v(xcol_c.xr5c0.d2b)={vdd}
.ic v(xcol_c.xr6c0.d1)={vdd} v(xcol_c.xr6c0.d1b)=0 v(xcol_c.xr6c0.d2)=0 v(xcol_c.xr6c0.d2b)={vdd}
.ic v(xcol_c.xr7c0.d1)=0 v(xcol_c.xr7c0.d1b)={vdd} v(xcol_c.xr7c0.d2)={vdd} v(xcol_c.xr7c0.d2b)=0
.ic v(xcol_c.xr8c0.d1)=0 v(xcol_c.xr8c0.d1b)={vdd} v(xcol_c.xr8c0.d2)=0 v(xcol_c.xr8c0.d2b)={vdd}
.ic v(xcol_c.xr9c0.d1)={vdd} v(xcol_c.xr9c0.d1b)=0 v(xcol_c.xr9c0.d2)=0 v(xcol_c.xr9c0.d2b)={vdd}
.ic v(xcol_c.xr10c0.d1)=0 v(xcol_c.xr10c0.d1b)={vdd} v(xcol_c.xr10c0.d2)={vdd} v(xcol_c.xr10c0.d2b)=0
.ic v(xcol_c.xr11c0.d1)=0 v(xcol_c.xr11c0.d1b)={vdd} v(xcol_c.xr11c0.d2)=0 v(xcol_c.xr11c0.d2b)={vdd}
.ic v(xcol_c.xr12c0.d1)={vdd} v(xcol_c.xr12c0.d1b)=0 v(xcol_c.xr12c0.d2)=0 v(xcol_c.xr12c0.d2b)={vdd}
.ic v(xcol_c.xr13c0.d1)=0 v(xcol_c.xr13c0.d1b)={vdd} v(xcol_c.xr13c0.d2)={vdd} v(xcol_c.xr13c0.d2b)=0
.ic v(xcol_c.xr14c0.d1)=0 v(xcol_c.xr14c0.d1b)={vdd} v(xcol_c.xr14c0.d2)=0 v(xcol_c.xr14c0.d2b)={vdd}
.ic v(xcol_c.xr15c0.d1)={vdd} v(xcol_c.xr15c0.d1b)=0 v(xcol_c.xr15c0.d2)=0 v(xcol_c.xr15c0.d2b)={vdd}
.ic v(xcol_c.xr16c0.d1)=0 v(xcol_c.xr16c0.d1b)={vdd} v(xcol_c.xr16c0.d2)=0 v(xcol_c.xr16c0.d2b)={vdd}

.tran 5p {t_end} 0 10p
.csparam vsup={vdd} t_cycle={t_cycle} t_s1={t_s1} t_s2={t_s2} t_sleep={t_sleep} t_wake={t_wake} t_ramp={t_ramp}
.csparam t_end={t_end} t_csl1={t_csl1} t_csl2={t_csl2}

.control
run
echo "vdd_v = $&vsup"

* SETTLING
* For each search, MLRST rising through 50% to the last time in the cycle at
* which either line of A is still short of its new level (the rising line
* below 90% of vdd, the falling line above 10%). A line that never arrives
* counts until the end of the cycle. tools/sl_check.tcl picks the worst.
let n = 1
while n le 5
  let t0 = t_s1 + (n - 1) * t_cycle
  let t1 = t0 + t_cycle
  let window = (time ge t0) * (time lt t1)
  let rst = vecmax((v(mlrst) lt vsup / 2) * (time ge t0 - 0.5e-9) * (time le t0 + 0.5e-9) * time)
  let key = n - 2 * floor(n / 2)
  if key = 1
    let late1 = vecmax((v(sl1_a) lt 0.9 * vsup) * window * time)
    let late2 = vecmax((v(sl2_a) gt 0.1 * vsup) * window * time)
  else
    let late1 = vecmax((v(sl1_a) gt 0.1 * vsup) * window * time)
    let late2 = vecmax((v(sl2_a) lt 0.9 * vsup) * window * time)
  end
  let late = late1 * (late1 ge late2) + late2 * (late1 lt late2)
  let this = (late - rst) * 1e9
  echo "settle_ns_$&n = $&this"
  let n = n + 1
end

* ENERGY PER SEARCH
* VDDP energy of each driver over each cycle
let n = 1
while n le 5
  let t0 = t_s1 + (n - 1) * t_cycle
  let t1 = t0 + t_cycle
  meas tran q_a integ i(vvddp_a) from=$&t0 to=$&t1
  meas tran q_twin integ i(vvddp_twin) from=$&t0 to=$&t1
  meas tran q_b integ i(vvddp_b) from=$&t0 to=$&t1
  let e_a = -q_a * vsup * 1e15
  let e_twin = -q_twin * vsup * 1e15
  let e_b = -q_b * vsup * 1e15
  echo "e_a_fj_$&n = $&e_a"
  echo "e_twin_fj_$&n = $&e_twin"
  echo "e_b_fj_$&n = $&e_b"
  let n = n + 1
end

* KEPT COLUMN
* swing of each line of B from the second search to sleep entry
let kept_window = (time ge t_s2) * (time lt t_sleep)
let outside = (1 - kept_window) * vsup
let swing1 = (vecmax(v(sl1_b) * kept_window) - vecmin(v(sl1_b) * kept_window + outside)) * 1e3
let swing2 = (vecmax(v(sl2_b) * kept_window) - vecmin(v(sl2_b) * kept_window + outside)) * 1e3
echo "kept_sl1_mv = $&swing1"
echo "kept_sl2_mv = $&swing2"

* CLAMPS
* Each loaded line in sleep before the wake, and once VDDP has been at 0 V
* for 1 ns after sleep entry, and the last time after PG_EN_B rises at
* which it stands above 50 mV (0 for a line that is already below).
let asleep = (time ge 0.1e-9) * (time le t_wake) + (time ge t_sleep + t_ramp + 1e-9)
let entering = time ge t_sleep
foreach line sl1_a sl2_a sl1_b sl2_b
  let level = vecmax(abs(v($line)) * asleep) * 1e3
  let t_last = vecmax((v($line) gt 0.05) * entering * time)
  let last = (t_last - t_sleep) * (t_last gt t_sleep) * 1e9
  echo "clamp_mv_$line = $&level"
  echo "tclamp_ns_$line = $&last"
end

* COLUMN CAPACITANCE
let t_to1 = t_csl1 + 1.5e-9
let t_to2 = t_csl2 + 1.5e-9
meas tran q_c1 integ i(vcsl1) from=$&t_csl1 to=$&t_to1
meas tran q_c2 integ i(vcsl2) from=$&t_csl2 to=$&t_to2
let csl1 = -q_c1 / vsup * 1e15
let csl2 = -q_c2 / vsup * 1e15
echo "csl1_ff = $&csl1"
echo "csl2_ff = $&csl2"
.endc

.end
