* trim_span: trim DAC span, input-referred, from the open-loop null at every code (row trim_span)
* gaybo_ota open loop with gaybo_trimdac on its folding nodes, cal = 0. For each code 0..63 the
* DC solution of an ideal servo (bench fixture: v(inp) - v(inn) = 1000 * (v(outp) - v(outn)),
* loop gain ~3e6) gives the null v(inp) - v(inn) at which v(outp) - v(outn) = 0 to within
* 1 uV input-referred; one operating point a code, in place of a sweep, keeps the run short. Prints span_mv (smaller of |null(0) - null(32)|
* and |null(63) - null(32)|), lsb_max_mv, dnl_lsb (worst |step/mean - 1|), null32_mv.
* Bench fixture (not the product netlist): the SC CMFB has no DC solution, so an ideal loop
* sets cmfb = vbnr + 20*(output CM - vocm).
* Fails loudly: every code's null starts as a 1e3 sentinel and the plots are destroyed before
* each operating point, so a failed one leaves the sentinel, and then no figure is printed.
vdd vdd 0 {vdd}
vocm vocm 0 {20/36*vdd}
ibp vbp 0 10u
ibn vdd vbnr 10u
vcmi cmi 0 0.5
bid id 0 v = 1000*v(vod)
bip inp 0 v = v(cmi) + 0.5*v(id)
bin inn 0 v = v(cmi) - 0.5*v(id)
bcm cmfb 0 v = v(vbnr) + 20*((v(outp)+v(outn))/2 - v(vocm))
x1 vdd 0 inp inn outp outn cmfb fp fn vbp vbnr gaybo_ota
* code bits: rail levels from 0/1 control sources (alter cannot read {vdd} in .control)
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
bt5 t5 0 v = v(vdd)*v(c5)
bt4 t4 0 v = v(vdd)*v(c4)
bt3 t3 0 v = v(vdd)*v(c3)
bt2 t2 0 v = v(vdd)*v(c2)
bt1 t1 0 v = v(vdd)*v(c1)
bt0 t0 0 v = v(vdd)*v(c0)
vccal ccal 0 0
bcal cal 0 v = v(vdd)*v(ccal)
x2 vdd 0 fp fn vbp cal t5 t4 t3 t2 t1 t0 gaybo_trimdac
evod vod 0 outp outn 1
.control
setplot const
let nulls = vector(64)*0 + 1e3
let ncal = 1e3
let c = 0
while c < 64
  let b5 = floor(c/32)
  let r = c - 32*b5
  let b4 = floor(r/16)
  let r = r - 16*b4
  let b3 = floor(r/8)
  let r = r - 8*b3
  let b2 = floor(r/4)
  let r = r - 4*b2
  let b1 = floor(r/2)
  let b0 = r - 2*b1
  alter vc5 dc = $&b5
  alter vc4 dc = $&b4
  alter vc3 dc = $&b3
  alter vc2 dc = $&b2
  alter vc1 dc = $&b1
  alter vc0 dc = $&b0
  destroy all
  op
  let const.nulls[const.c] = v(inp) - v(inn)
  setplot const
  let c = c + 1
end
setplot const
* information only: the cal unit at code 32 should move the null down by half an LSB
alter vc5 dc = 1
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vccal dc = 1
destroy all
op
let const.ncal = v(inp) - v(inn)
setplot const
print nulls
let bad = 0
let k = 0
while k < 64
  if abs(nulls[k]) > 0.1
    let bad = bad + 1
  end
  let k = k + 1
end
let steps = nulls[1,63] - nulls[0,62]
let mean = (nulls[63] - nulls[0])/63
let dnlv = abs(steps/mean - 1)
let dnl_lsb = vecmax(dnlv)
let lsb_max_mv = vecmax(abs(steps))*1e3
let sp0 = abs(nulls[0] - nulls[32])
let sp63 = abs(nulls[63] - nulls[32])
let span_mv = sp0*1e3
if sp63 < sp0
  let span_mv = sp63*1e3
end
let null32_mv = nulls[32]*1e3
let smin = vecmin(steps)
if mean < 0
  let smin = -vecmax(steps)
end
if bad > 0
  echo "trim_span: ERROR $&bad null measures failed; no figures printed"
else
  if smin <= 0
    echo "trim_span: ERROR not monotonic; no figures printed"
  else
    echo "span_mv = $&span_mv"
    echo "lsb_max_mv = $&lsb_max_mv"
    echo "dnl_lsb = $&dnl_lsb"
    echo "null32_mv = $&null32_mv"
    let null0_mv = nulls[0]*1e3
    let null63_mv = nulls[63]*1e3
    let cal_lsb = (ncal - nulls[32])/mean
    echo "trim_span info: null0_mv $&null0_mv null63_mv $&null63_mv cal_shift_lsb $&cal_lsb"
  end
end
.endc
