* KAPSI dnl bench: whole channel, code staircase of both polarities, settled reading of each code
* ----------------------------------------------------------------------------
* dnl.sp   64-code staircase through the code pins, sink then source
* ----------------------------------------------------------------------------
.include ../cells/kapsi_stage.spice
.include ../cells/kapsi_channel.spice

* supplies, decoupled, and return
* Without CDD the 1 Ohm source let the switching currents of six level shifters move vdd at a
* major carry, and Newton failed there for one mismatch draw ("timestep too small", node vdd;
* see the failure notes). The readings are DC, which the decoupling does not change.
VDD    vdd_s   0      {vdd}
RDD    vdd_s   vdd    1
CDD    vdd     0      100n
VCORE  vcore_s 0      {vcore}
RCORE  vcore_s vcore  10
CCORE  vcore   0      100n
VRET   ret_s   0      {vdd/2}
RRET   ret_s   ret    100
IBIAS  0       ibias  5u
RBIAS  0       ibias  1g

* electrode access resistance (the double layer is open at DC)
REL    el      ret    10k

* code pins (vcore domain) through a standard cell's 2 kOhm; the staircase is set in .control
VC0    c0_s    0      0
VC1    c1_s    0      0
VC2    c2_s    0      0
VC3    c3_s    0      0
VC4    c4_s    0      0
VC5    c5_s    0      0
RC0    c0_s    c0     2k
RC1    c1_s    c1     2k
RC2    c2_s    c2     2k
RC3    c3_s    c3     2k
RC4    c4_s    c4     2k
RC5    c5_s    c5     2k

* phase pins: cathodic held for the sink staircase, anodic for the source one; full range,
* discharge off
VCATH  cath_s  0      {vcore}
VANOD  anod_s  0      0
VLO    lo_s    0      0
RCATH  cath_s  cath   2k
RANOD  anod_s  anod   2k
RRNG   lo_s    rng    2k
RDIS   lo_s    dis    2k

* enable (VDD domain)
VEN    en_s    0      {vdd}
REN    en_s    en     1k

XDUT   vdd 0 vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis fault  kapsi_channel

* phase watchdog held
* A phase held through a staircase trips the phase watchdog after about 1.5 ms. These readings
* stand for a phase inside the watchdog's limit, so its timer is held at VDD through 1 MOhm
* (5 mV below VDD at its 5 nA).
VGHOLD ghold_s 0      {vdd}
RGHOLD ghold_s xdut.xgrd.xtph.timer 1meg

* safe-state latch held clear
* With a phase held and no discharge request neither its set nor its clear acts, so the
* operating point could take either state, and a nodeset still let some mismatch draws come up
* set, with no phase current (failure note 64). 1 kOhm to vss holds its output low; the latch
* then settles clear, and the resistor carries no current.
RSHOLD xdut.xgrd.safe 0 1k

* Each code is read from a settled transient, never from a DC point: a DC sweep through the
* code switched the decode and the level-shifter latches at every step, and for some mismatch
* draws its points came from ngspice's transient fallback (see the failure notes). Code 0 of
* each polarity is the transient's own operating point; the post script fails the run on any
* fallback note in the log.
* The bench wants each code's DC solution, not the path to it, so the solver runs backward Euler
* (gear of order 1) with the truncation-error control relaxed (trtol 1e4): each step is then
* bounded by Newton, the breakpoints and the doubling from step to step, and a step far beyond
* the loops' time constants damps every mode. Hand-run copies (nominal draw, tt): gear of order
* 2 left a residue of 1.1e-4 LSB against 2e-6; with the default trtol a staircase took 4.7
* (gear of order 2) to 18 (backward Euler) times the CPU time; with tmax 1 us, reltol 1e-5 and
* the default trtol the 64 sink currents read the same within 1e-5 LSB.
* abstol, vntol and rshunt as in the pulse bench (at code 0 the operating point went to
* NaN without rshunt).
.option method=gear maxord=1 trtol=1e4 reltol=1e-4 abstol=1e-9 vntol=1e-5 rshunt=1e12
.control
* code schedule: code n is held hold[n] from tcode[n], with 2 ns edges; tmax the longest hold
* Low codes settle slowest (the reference gates are charged by I_DAC alone), so a hold is
* 400 us + 1.6 ms / n; code 0 is held as code 1. The steps double through a hold, so halving
* every hold saves about one step a code (3 % of the time): the worst residue was then 3e-5
* LSB, and 1e-3 LSB at a quarter (nominal draw, tt).
let vc    = @vcore[dc]
let tedge = 2n
let hold  = vector(64)
let tcode = vector(65)
let tcode[0] = 0
let n = 0
while n < 64
  let hold[n] = 400u + 1.6m / max(n, 1)
  let tcode[n + 1] = tcode[n] + hold[n]
  let n = n + 1
end
let tstop = tcode[64]
let tmax  = hold[1]

* one PWL a code pin: each code's edge, a flat point a quarter hold before its end and the
* hold's end. The flat point makes the solver land on the start of the residue window.
let k = 0
foreach pin vc0 vc1 vc2 vc3 vc4 vc5
  let pv = vector(2 + 64 * 6)
  let pv[0] = 0
  let pv[1] = 0
  let j = 2
  let n = 0
  while n < 64
    let level = vc * (floor(n / 2^k) - 2 * floor(n / 2^(k + 1)))
    let pv[j]     = tcode[n] + tedge
    let pv[j + 1] = level
    let pv[j + 2] = tcode[n + 1] - hold[n] / 4
    let pv[j + 3] = level
    let pv[j + 4] = tcode[n + 1]
    let pv[j + 5] = level
    let j = j + 6
    let n = n + 1
  end
  alter $pin pwl = pv
  let k = k + 1
end

* one transient a polarity; each file holds the current into the electrode, the code and
* phase pins, and vcore
save v(el) v(ret) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(cath) v(anod) v(vcore)
tran 10u $&tstop 0 $&tmax
let sink = (v(ret) - v(el)) / 10k
wrdata dnl_sink.txt sink v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(cath) v(anod) v(vcore)
alter vcath dc = 0
alter vanod dc = $&vc
tran 10u $&tstop 0 $&tmax
let source = (v(el) - v(ret)) / 10k
wrdata dnl_source.txt source v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(cath) v(anod) v(vcore)
.endc
.end
