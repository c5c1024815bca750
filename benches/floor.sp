QUOTL 1 kHz gain with the output pins at their floor, at g = 1 and g = 1/16
.include ../circuits/quotl.spice

* supply, trim code 16 and gain code 39
vdd VDD 0 {vdd}
vss VSS 0 0
vt4 T4 0 {vdd}
vt3 T3 0 0
vt2 T2 0 0
vt1 T1 0 0
vt0 T0 0 0
rt4 T4 TRIM4 1k
rt3 T3 TRIM3 1k
rt2 T2 TRIM2 1k
rt1 T1 TRIM1 1k
rt0 T0 TRIM0 1k
.param gain_code=39
.func gbit(n) {floor(gain_code/2**n) - 2*floor(gain_code/2**(n+1))}
vgt6 GT6 0 {vdd*gbit(6)}
vgt5 GT5 0 {vdd*gbit(5)}
vgt4 GT4 0 {vdd*gbit(4)}
vgt3 GT3 0 {vdd*gbit(3)}
vgt2 GT2 0 {vdd*gbit(2)}
vgt1 GT1 0 {vdd*gbit(1)}
vgt0 GT0 0 {vdd*gbit(0)}
rgt6 GT6 GTRIM6 1k
rgt5 GT5 GTRIM5 1k
rgt4 GT4 GTRIM4 1k
rgt3 GT3 GTRIM3 1k
rgt2 GT2 GTRIM2 1k
rgt1 GT1 GTRIM1 1k
rgt0 GT0 GTRIM0 1k

* input bias 10 nA per side, differential drive Ip - In = 2 A
iinp 0 INP 10n
rinp INP 0 10g
cinp INP 0 0.5p
iinn 0 INN 10n
rinn INN 0 10g
cinn INN 0 0.5p
iac INN INP dc 0 ac 1

* PTAT reference, g = 1
bref 0 IREF i = 10n*(temper+273.15)/300.15
rref IREF 0 10g
cref IREF 0 0.5p
bg 0 IG i = 10n*(temper+273.15)/300.15
rg IG 0 10g
cg IG 0 0.5p

* steps to g = 1/16 with 160 nA a side, at zero until the control block sets them
ig_step 0 IG dc 0
iinp_step 0 INP dc 0
iinn_step 0 INN dc 0

* outputs at 0.6 V through 100 kOhm, current sensed
* The control block moves both sources to the floor and the resistors to
* 1 kOhm, so that each pin sits within a fraction of a millivolt of it.
.param floor_v=0.55
.csparam pin_floor={floor_v}
vop OUTPS 0 0.6
rop OUTP OUTPS 100k
cop OUTP 0 1p
von OUTNS 0 0.6
ron OUTN OUTNS 100k
con OUTN 0 1p

xdut VDD VSS INP INN OUTP OUTN IREF IG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GTRIM6 GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 quotl

.options abstol=1e-15 reltol=1e-4
.control
* each .ac keeps its own operating point, so no separate op run is needed
option keepopinfo

* gain at 1 kHz, g = 1, pins at 0.6 V
ac lin 1 1k 1k
let h = (i(von) - i(vop))/2
let g_now = db(h)
set gain_06_g1 = "$&g_now"

* check the operating point
setplot previous
let op_c1p_v = v(xdut.xcore.c1p)
let op_idd_na = -i(vdd)*1e9
let out_na = -i(vop)*1e9
print op_c1p_v op_idd_na
if op_c1p_v < 0.25 or op_c1p_v > 0.7 or out_na < 5 or out_na > 20
  echo ERROR: the operating point failed, C1P or the output is off its bias
end

* the same with the pins at the floor
alter vop dc = $&pin_floor
alter von dc = $&pin_floor
alter rop = 1k
alter ron = 1k
ac lin 1 1k 1k
let h = (i(von) - i(vop))/2
let g_now = db(h)
set gain_floor_g1 = "$&g_now"
setplot previous
let c1p_v = v(xdut.xcore.c1p)
let out_na = -i(vop)*1e9
let pin_v = v(outp)
echo g 1 at the floor: pin $&pin_v V, output $&out_na nA
if c1p_v < 0.25 or c1p_v > 0.7 or out_na < 5 or out_na > 20
  echo ERROR: the operating point at g = 1 with the pins at the floor failed
end

* g = 1/16 with 160 nA a side, pins at the floor
let ig_step = (0.0625 - 1)*@bref[i]
let bias_step = 150n
alter ig_step dc = $&ig_step
alter iinp_step dc = $&bias_step
alter iinn_step dc = $&bias_step
ac lin 1 1k 1k
let h = (i(von) - i(vop))/2
let g_now = db(h)
set gain_floor_g16 = "$&g_now"
setplot previous
let c1p_v = v(xdut.xcore.c1p)
let out_na = -i(vop)*1e9
let pin_v = v(outp)
echo g 0.0625 at the floor: pin $&pin_v V, output $&out_na nA
if c1p_v < 0.15 or c1p_v > 0.7 or out_na < 80 or out_na > 320
  echo ERROR: the operating point at g = 1/16 with the pins at the floor failed
end

* refuse a step of IG that did not take, since the output alone cannot show it
let g_pin = (@bg[i] + @ig_step[dc] - v(ig)/1e10)/(@bref[i] - v(iref)/1e10)
echo g at the pins: $&g_pin
if g_pin < 0.03 or g_pin > 0.1
  echo ERROR: g at the pins is off 1/16, the IG step failed
end

* and with the pins back at 0.6 V
alter vop dc = 0.6
alter von dc = 0.6
alter rop = 100k
alter ron = 100k
ac lin 1 1k 1k
let h = (i(von) - i(vop))/2
let g_now = db(h)
set gain_06_g16 = "$&g_now"
setplot previous
let c1p_v = v(xdut.xcore.c1p)
let out_na = -i(vop)*1e9
if c1p_v < 0.15 or c1p_v > 0.7 or out_na < 80 or out_na > 320
  echo ERROR: the operating point at g = 1/16 with the pins at 0.6 V failed
end

* larger change of the gain between the floor and 0.6 V
let floor_v = pin_floor
let gain_1k_db = $gain_06_g1
let gain_1k_floor_db = $gain_floor_g1
let gain_1k_g16_db = $gain_06_g16
let gain_1k_g16_floor_db = $gain_floor_g16
let floor_delta_db = abs(gain_1k_floor_db - gain_1k_db)
let delta_g16 = abs(gain_1k_g16_floor_db - gain_1k_g16_db)
if delta_g16 > floor_delta_db
  let floor_delta_db = delta_g16
end
print floor_v gain_1k_db gain_1k_floor_db gain_1k_g16_db gain_1k_g16_floor_db
print floor_delta_db
.endc
.end
