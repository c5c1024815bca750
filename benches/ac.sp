QUOTL differential response at g = 1, and the 1 kHz gain over g
.include ../circuits/quotl.spice

* supply, trim code 16 and gain code 39
vdd VDD 0 {vdd}
vss VSS 0 0
* trim code as a parameter, so that a run can sweep it
.param trim_code=16
.func tbit(n) {floor(trim_code/2**n) - 2*floor(trim_code/2**(n+1))}
vt4 T4 0 {vdd*tbit(4)}
vt3 T3 0 {vdd*tbit(3)}
vt2 T2 0 {vdd*tbit(2)}
vt1 T1 0 {vdd*tbit(1)}
vt0 T0 0 {vdd*tbit(0)}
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

* steps of IG and of the input bias for g below 1
* The steps are plain sources at zero during the sweep at g = 1, so that
* sweep and its figures match those of a bench without them.
* The pin table asks for an input bias of 10 nA/g_f, which is 10 nA/g while
* g stands still. A fixed 10 nA at g = 1/16 would leave the input at a
* sixteenth of that and the core's states near 2 nA, a point that the pin
* table rules out, so the gains over g take the following bias.
* input_bias_follows=0 holds 10 nA at every g instead, as the imd bench does.
.param input_bias_follows=1
.csparam bias_follows={input_bias_follows}
ig_step 0 IG dc 0
iinp_step 0 INP dc 0
iinn_step 0 INN dc 0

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
* each .ac keeps its own operating point, so no separate op run is needed
option keepopinfo
set g_values = ( 0.125 0.25 0.5 0.8 )

* sweep the differential gain (Iop - Ion)/(Ip - In) at g = 1
ac dec 40 10 100k
let h = (i(von) - i(vop))/2
wrdata ac.txt h
let h_re = real(h[80])
let h_im = imag(h[80])
let f_1k = frequency[80]
set h_text = "$&h_re $&h_im"
set f_text = "$&f_1k"

* check the operating point
setplot previous
let op_c1p_v = v(xdut.xcore.c1p)
let op_idd_na = -i(vdd)*1e9
print op_c1p_v op_idd_na
if op_c1p_v < 0.25 or op_c1p_v > 0.7
  echo ERROR: the operating point failed, C1P is off its bias
end

* first row of the table over g, the sweep's point at 1 kHz
* g is taken at the pins, net of the current that the 10 GOhm shunts take.
let g_pin = (@bg[i] - v(ig)/1e10)/(@bref[i] - v(iref)/1e10)
let out_na = -i(vop)*1e9
echo g 1 at the pins $&g_pin: C1P $&op_c1p_v V and output $&out_na nA on 10 nA, sweep point at $f_text Hz
echo 1 $&g_pin $&op_c1p_v $&out_na $h_text > ac_g.txt

* whole sweep at g = 1/16, whose 1 kHz point joins the table over g
let ig_step = (0.0625 - 1)*@bref[i]
let bias_step = (16 - 1)*10n*bias_follows
alter ig_step dc = $&ig_step
alter iinp_step dc = $&bias_step
alter iinn_step dc = $&bias_step
ac dec 40 10 100k
let h = (i(von) - i(vop))/2
wrdata ac_g16.txt h
let h_re = real(h[80])
let h_im = imag(h[80])
set h_text = "$&h_re $&h_im"
setplot previous
let c1p_v = v(xdut.xcore.c1p)
let g_pin = (@bg[i] + @ig_step[dc] - v(ig)/1e10)/(@bref[i] - v(iref)/1e10)
let bias_na = (10n + @iinp_step[dc])*1e9
let out_na = -i(vop)*1e9
echo g 0.0625 at the pins $&g_pin: C1P $&c1p_v V and output $&out_na nA on $&bias_na nA
if c1p_v < 0.15 or c1p_v > 0.7 or out_na < 0.5*bias_na or out_na > 2*bias_na
  echo ERROR: the operating point at g = 0.0625 failed
end
echo 0.0625 $&g_pin $&c1p_v $&out_na $h_text >> ac_g.txt

* 1 kHz gain at each other g below 1, one operating point each
foreach g_now $g_values
  let ig_step = ($g_now - 1)*@bref[i]
  let bias_step = (1/$g_now - 1)*10n*bias_follows
  alter ig_step dc = $&ig_step
  alter iinp_step dc = $&bias_step
  alter iinn_step dc = $&bias_step
  ac lin 1 1k 1k
  let h = (i(von) - i(vop))/2
  let h_re = real(h)
  let h_im = imag(h)
  set h_text = "$&h_re $&h_im"

  * a failed operating point leaves C1P near ground and the outputs unbiased
  setplot previous
  let c1p_v = v(xdut.xcore.c1p)
  let g_pin = (@bg[i] + @ig_step[dc] - v(ig)/1e10)/(@bref[i] - v(iref)/1e10)
  let bias_na = (10n + @iinp_step[dc])*1e9
  let out_na = -i(vop)*1e9
  echo g $g_now at the pins $&g_pin: C1P $&c1p_v V and output $&out_na nA on $&bias_na nA
  if c1p_v < 0.15 or c1p_v > 0.7 or out_na < 0.5*bias_na or out_na > 2*bias_na
    echo ERROR: the operating point at g = $g_now failed
  end
  echo $g_now $&g_pin $&c1p_v $&out_na $h_text >> ac_g.txt
end
.endc
.end
