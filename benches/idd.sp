QUOTL supply current at g = 1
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

* input bias 10 nA per side
iinp 0 INP 10n
rinp INP 0 10g
cinp INP 0 0.5p
iinn 0 INN 10n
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

.options abstol=1e-15 reltol=1e-4
.control
* check the operating point
op
let op_c1p_v = v(xdut.xcore.c1p)
let op_idd_na = -i(vdd)*1e9
print op_c1p_v op_idd_na
if op_c1p_v < 0.25 or op_c1p_v > 0.7
  echo ERROR: the operating point failed, C1P is off its bias
end

* average the VDD current once the C nodes have settled
* The operating point is not trusted for this figure, because a failed one
* would silently restart as a transient.
tran 1u 3m 0 2u
meas tran idd_avg avg i(vdd) from=2m to=3m
let idd_na = -idd_avg*1e9
print idd_na
.endc
.end
