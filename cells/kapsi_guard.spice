* ----------------------------------------------------------------------------
* kapsi_guard.spice   phase watchdog, VDD domain
* ----------------------------------------------------------------------------
* The timer current is a copy of the DAC unit and the trip a fixed share of VDD (0.40 to 0.43),
* so the limit is about C * 0.59 VDD / 5 nA. The slow corner's lower VDD meets its larger
* capacitor and the fast corner's higher VDD its smaller one: 1.50 to 1.58 ms (guard bench, five
* corners).
* The unit stack is never switched, so the watchdog draws its 5 nA copy in idle: a switch that
* opened it between phases kicked vn_dac at each phase start and end (pulse bench).
* The feedback to the timer is taken after ok, so nothing regenerates until ok switches.

.subckt kapsi_guard vdd vss vn_dac en cath_b anod_b en_g

* phase requested, from the shifters' complements
XRPA  req    cath_b  vdd    vdd  sg13_hv_pmos  w=1.0u  l=0.45u  $ 2x n for balanced edges
XRPB  req    anod_b  vdd    vdd  sg13_hv_pmos  w=1.0u  l=0.45u
XRNA  req    cath_b  rs     vss  sg13_hv_nmos  w=1.0u  l=0.45u  $ 2x for the series stack
XRNB  rs     anod_b  vss    vss  sg13_hv_nmos  w=1.0u  l=0.45u

* timer
XTR   timer  req     vdd    vdd  sg13_hv_pmos  w=0.5u  l=1u     $ refills 4 pF in under 0.25 us; a wider switch stopped the solver at the refill
XTC   timer  vss     cap_cmim    w=52u   l=52u                   $ 4.06 pF: 1.5 ms at 4.96 nA over 0.59 VDD
XU1   timer  vn_dac  s1     vss  sg13_hv_nmos  w=0.5u  l=40u    $ 16 DAC units in series: 79.37 nA / 16 = 4.96 nA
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

* trip sense and hold
XSP   trip   timer   vdd    vdd  sg13_hv_pmos  w=0.5u  l=20u    $ long gates: little crowbar current while the timer passes
XSN   trip   timer   vss    vss  sg13_hv_nmos  w=0.5u  l=20u    $ equal sizes put the threshold near 0.41 VDD
XOP   ok     trip    vdd    vdd  sg13_hv_pmos  w=1.0u  l=0.45u  $ 2x n for balanced edges
XON   ok     trip    vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  $ minimum hv gate
XHP   hold   ok      vdd    vdd  sg13_hv_pmos  w=1.0u  l=0.45u  $ 2x n for balanced edges
XHN   hold   ok      vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  $ minimum hv gate
XTS   timer  req     sink   vss  sg13_hv_nmos  w=0.5u  l=0.45u  $ closed only on a request, so the refill never fights XSF
XSF   sink   hold    vss    vss  sg13_hv_nmos  w=0.5u  l=2u     $ empties the timer once tripped and holds it there

* en_g = en & ok
XNPA  en_gb  en      vdd    vdd  sg13_hv_pmos  w=1.0u  l=0.45u  $ 2x n for balanced edges
XNPB  en_gb  ok      vdd    vdd  sg13_hv_pmos  w=1.0u  l=0.45u
XNNA  en_gb  en      ns     vss  sg13_hv_nmos  w=1.0u  l=0.45u  $ 2x for the series stack
XNNB  ns     ok      vss    vss  sg13_hv_nmos  w=1.0u  l=0.45u
XGP   en_g   en_gb   vdd    vdd  sg13_hv_pmos  w=1.0u  l=0.45u  $ 2x n for balanced edges
XGN   en_g   en_gb   vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  $ minimum hv gate

.ends kapsi_guard
