* ----------------------------------------------------------------------------
* kapsi_guard.spice   phase and gap watchdog, safe-state latch, VDD domain
* ----------------------------------------------------------------------------
* Each timer's current is the unit stack's copy of the DAC unit and its trip a fixed share of
* VDD (0.40 to 0.43), so a limit is about C * 0.59 VDD / 5 nA. The slow corner's lower VDD meets
* its larger capacitor and the fast corner's higher VDD its smaller one: 1.50 to 1.58 ms (guard
* bench, five corners, phase timer).
* The unit stack is never switched off, so the watchdog draws its 5 nA copy in idle: a switch
* that opened it between phases kicked vn_dac at each phase start and end (pulse bench). It is
* steered to the phase timer while a phase is requested, to the gap timer in the gap, and to
* VDD otherwise, so its drain never falls.
* The gap is the time after a phase while the pulse is open (a phase seen, no discharge since):
* an idle channel with its gate open after a discharge is timed by neither timer.
* The safe state is latched: set by a timer's trip, or by en low or vcore absent (present low)
* while a phase is requested;
* cleared only once the sequencer requests its discharge with no phase. While set, en_g is low,
* so kapsi_ctl holds both phases off and the discharge gate on, and flt tells the sequencer.
* Set wins over clear.

.subckt kapsi_guard_inv a y vdd vss
XMP  y  a  vdd  vdd  sg13_hv_pmos  w=1.0u  l=0.45u   $ 2x n for balanced edges
XMN  y  a  vss  vss  sg13_hv_nmos  w=0.5u  l=0.45u   $ minimum hv gate
.ends kapsi_guard_inv

.subckt kapsi_guard_nand2 a b y vdd vss
XMPA  y  a  vdd  vdd  sg13_hv_pmos  w=1.0u  l=0.45u
XMPB  y  b  vdd  vdd  sg13_hv_pmos  w=1.0u  l=0.45u
XMNA  y  a  n1   vss  sg13_hv_nmos  w=1.0u  l=0.45u  $ 2x for the series stack
XMNB  n1 b  vss  vss  sg13_hv_nmos  w=1.0u  l=0.45u
.ends kapsi_guard_nand2

.subckt kapsi_guard_nand3 a b c y vdd vss
XMPA  y  a  vdd  vdd  sg13_hv_pmos  w=1.0u  l=0.45u
XMPB  y  b  vdd  vdd  sg13_hv_pmos  w=1.0u  l=0.45u
XMPC  y  c  vdd  vdd  sg13_hv_pmos  w=1.0u  l=0.45u
XMNA  y  a  n1   vss  sg13_hv_nmos  w=1.5u  l=0.45u  $ 3x for the series stack
XMNB  n1 b  n2   vss  sg13_hv_nmos  w=1.5u  l=0.45u
XMNC  n2 c  vss  vss  sg13_hv_nmos  w=1.5u  l=0.45u
.ends kapsi_guard_nand3

* one timer: refilled while its request is low, run by the stack through sn while it is high
* The tripped timer is emptied while the safe state is set and its request stays, so its sense
* leaves the slow threshold region at once.
.subckt kapsi_guard_timer vdd vss sn req safe trip wd_ok
XTR   timer  req    vdd    vdd  sg13_hv_pmos  w=0.5u  l=1u     $ refills 4 pF in under 0.25 us; a wider switch stopped the solver at the refill
XTS   sn     req    timer  vss  sg13_hv_nmos  w=0.5u  l=0.45u  $ passes the stack's 5 nA; its source settles a threshold below VDD
XTC   timer  vss    cap_cmim    w=52u   l=52u                   $ 4.06 pF: 1.5 ms at 4.96 nA over 0.59 VDD
XSP   trip   timer  vdd    vdd  sg13_hv_pmos  w=0.5u  l=20u    $ long gates: little crowbar current while the timer passes
XSN   trip   timer  vss    vss  sg13_hv_nmos  w=0.5u  l=20u    $ equal sizes put the threshold near 0.41 VDD
XOK   trip   wd_ok  vdd  vss  kapsi_guard_inv
XHS   timer  req    hs     vss  sg13_hv_nmos  w=0.5u  l=0.45u  $ closed only on a request, so the refill never fights XHF
XHF   hs     safe   vss    vss  sg13_hv_nmos  w=0.5u  l=2u     $ empties the timer while the safe state is set
.ends kapsi_guard_timer

.subckt kapsi_guard vdd vss vcore vn_dac en cath_b anod_b dis present en_g fault

* phase requested, from the shifters' complements
XRPA  req    cath_b  vdd    vdd  sg13_hv_pmos  w=1.0u  l=0.45u  $ 2x n for balanced edges
XRPB  req    anod_b  vdd    vdd  sg13_hv_pmos  w=1.0u  l=0.45u
XRNA  req    cath_b  rs     vss  sg13_hv_nmos  w=1.0u  l=0.45u  $ 2x for the series stack
XRNB  rs     anod_b  vss    vss  sg13_hv_nmos  w=1.0u  l=0.45u
XIRQ  req    reqb    vdd  vss  kapsi_guard_inv
XIDS  dis    disb    vdd  vss  kapsi_guard_inv

* pulse open: set by a phase request, cleared by the discharge request
XOP1  reqb   openb   open   vdd  vss  kapsi_guard_nand2
XOP2  disb   open    openb  vdd  vss  kapsi_guard_nand2

* gap = open, no phase, no discharge
XGP1  open   reqb    disb   gapb  vdd  vss  kapsi_guard_nand3
XGP2  gapb   gap     vdd  vss  kapsi_guard_inv
XANY  reqb   gapb    any    vdd  vss  kapsi_guard_nand2

* unit stack, steered
XSI   sn     any     vdd    vdd  sg13_hv_pmos  w=0.5u  l=1u     $ holds the stack's drain up while neither timer runs
XU1   sn     vn_dac  s1     vss  sg13_hv_nmos  w=0.5u  l=40u    $ 16 DAC units in series: 79.37 nA / 16 = 4.96 nA
XU2   s1     vn_dac  s2     vss  sg13_hv_nmos  w=0.5u  l=40u
XU3   s2     vn_dac  s3     vss  sg13_hv_nmos  w=0.5u  l=40u
XU4   s3     vn_dac  s4     vss  sg13_hv_nmos  w=0.5u  l=40u
XU5   s4     vn_dac  s5     vss  sg13_hv_nmos  w=0.5u  l=40u
XU6   s5     vn_dac  s6     vss  sg13_hv_nmos  w=0.5u  l=40u
XU7   s6     vn_dac  s7     vss  sg13_hv_nmos  w=0.5u  l=40u
XU8   s7     vn_dac  s8     vss  sg13_hv_nmos  w=0.5u  l=40u
XU9   s8     vn_dac  s9     vss  sg13_hv_nmos  w=0.5u  l=40u
XU10  s9     vn_dac  s10    vss  sg13_hv_nmos  w=0.5u  l=40u
XU11  s10    vn_dac  s11    vss  sg13_hv_nmos  w=0.5u  l=40u
XU12  s11    vn_dac  s12    vss  sg13_hv_nmos  w=0.5u  l=40u
XU13  s12    vn_dac  s13    vss  sg13_hv_nmos  w=0.5u  l=40u
XU14  s13    vn_dac  s14    vss  sg13_hv_nmos  w=0.5u  l=40u
XU15  s14    vn_dac  s15    vss  sg13_hv_nmos  w=0.5u  l=40u
XU16  s15    vn_dac  vss    vss  sg13_hv_nmos  w=0.5u  l=40u

* timers
XTPH  vdd vss sn req safe trip_ph wdok_ph  kapsi_guard_timer
XTGP  vdd vss sn gap safe trip_gp wdok_gp  kapsi_guard_timer

* set: a trip, or en low or vcore absent with a phase requested
* The set takes en and present before the latch acts on en_g, so a set latch does not hold its
* own set and the clear decides.
XOKN  en     present okb    vdd  vss  kapsi_guard_nand2
XCUT  req    okb     cutb   vdd  vss  kapsi_guard_nand2
XSET  cutb   wdok_ph wdok_gp  set  vdd  vss  kapsi_guard_nand3
XSTB  set    setb    vdd  vss  kapsi_guard_inv

* clear: discharge requested, no phase
XCLR  dis    reqb    clrb   vdd  vss  kapsi_guard_nand2

* safe-state latch
XSL1  setb   safeb   safe   vdd  vss  kapsi_guard_nand2
XSL2  clrb   safe    safeb  vdd  vss  kapsi_guard_nand2
XSFN  safe   safen   vdd  vss  kapsi_guard_inv

* en_g = en & not safe
XENG  en     safen   en_gb  vdd  vss  kapsi_guard_nand2
XENI  en_gb  en_g    vdd  vss  kapsi_guard_inv

* to the sequencer, in the vcore domain
* The hv pair takes VDD on its gates and swings to vcore; the core inverter restores the edge.
XFHN  fltc   safe    vss    vss    sg13_hv_nmos  w=1u    l=0.45u  $ pulls down from VDD-level gates
XFHP  fltc   safe    vcore  vcore  sg13_hv_pmos  w=2u    l=0.45u  $ 1.08 V of gate drive at ss: drives one core gate only
XFLN  fault  fltc    vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u
XFLP  fault  fltc    vcore  vcore  sg13_lv_pmos  w=1u    l=0.13u

.ends kapsi_guard
