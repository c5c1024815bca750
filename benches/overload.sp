QUOTL input overload above its bias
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
* gain code as a parameter, so that a run can sweep it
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

* 1 kHz tone on 10 nA per side, 5 nA peak, raised to 20 nA peak from 2 to 4 ms
binp 0 INP i = 10n + (5n + 15n*(time > 2m)*(time < 4m))*sin(2*3.14159265358979*1000*time)
rinp INP 0 10g
cinp INP 0 0.5p
binn 0 INN i = 10n - (5n + 15n*(time > 2m)*(time < 4m))*sin(2*3.14159265358979*1000*time)
rinn INN 0 10g
cinn INN 0 0.5p

* PTAT reference, g = 1
bref 0 IREF i = 10n*(temper+273.15)/300.15
rref IREF 0 10g
cref IREF 0 0.5p
bg 0 IG i = 10n*(temper+273.15)/300.15
rg IG 0 10g
cg IG 0 0.5p

* outputs held at 0.6 V, current sensed
vop OUTPS 0 0.6
rop OUTP OUTPS 100k
cop OUTP 0 1p
von OUTNS 0 0.6
ron OUTN OUTNS 100k
con OUTN 0 1p

xdut VDD VSS INP INN OUTP OUTN IREF IG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GTRIM6 GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 quotl

.options abstol=1e-15 reltol=1e-4 method=gear
.control
* check the operating point
op
let op_c1p_v = v(xdut.xcore.c1p)
let op_idd_na = -i(vdd)*1e9
print op_c1p_v op_idd_na
if op_c1p_v < 0.25 or op_c1p_v > 0.7
  echo ERROR: the operating point failed, C1P is off its bias
end

* input pin and output through the overload and after it
save i(vop) i(von) v(inp)
tran 0.5u 8m 0 0.5u
let iout = i(von) - i(vop)
meas tran inp_trough_v min v(inp) from=1m to=2m
meas tran inp_overload_v min v(inp) from=2m to=4m
* INP's last return above 0.2 V, counted from 3.91667 ms, where the input current
* 10 nA + 20 nA·sin(2π·1 kHz·t) turns positive (11/12 of the cycle from 3 ms)
meas tran inp_back_s when v(inp)=0.2 rise=last from=2m to=4m
let inp_recovery_us = (inp_back_s - 3.91667m)*1e6
* flag a last crossing before the current turns positive, where the pin never fell in the last cycle
if inp_recovery_us < 0
  echo ERROR: INP did not fall below 0.2 V in the last overload cycle
end
meas tran pp_before pp iout from=1m to=2m
meas tran pp_overload pp iout from=3m to=4m
meas tran pp_after pp iout from=4m to=5m
meas tran pp_settled pp iout from=6m to=7m
let overload_db = 20*log10(pp_overload/pp_before) - 20*log10(4)
let after_db = 20*log10(pp_after/pp_before)
let settled_db = 20*log10(pp_settled/pp_before)
print inp_recovery_us overload_db after_db settled_db
.endc
.end
