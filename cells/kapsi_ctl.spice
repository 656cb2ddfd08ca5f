* ----------------------------------------------------------------------------
* kapsi_ctl.spice   phase interlock and discharge drive, VDD domain
* ----------------------------------------------------------------------------
* cath, anod, dis arrive full swing from the level shifters; en is a VDD-domain pin.
* Requests are exclusive by logic; each driver is also held off until the others' outputs
* have fallen, which gives break-before-make between the phases and the TG.

.subckt kapsi_ctl_inv a y vdd vss
XMP  y  a  vdd  vdd  sg13_hv_pmos  w=1.0u  l=0.45u   $ ~2x n for balanced edges
XMN  y  a  vss  vss  sg13_hv_nmos  w=0.5u  l=0.45u   $ minimum hv gate
.ends kapsi_ctl_inv

.subckt kapsi_ctl_sense a y vdd vss
XMP  y  a  vdd  vdd  sg13_hv_pmos  w=0.5u  l=2u     $ weak pull-up: trips only once the driver is near vss
XMN  y  a  vss  vss  sg13_hv_nmos  w=2u    l=0.45u
.ends kapsi_ctl_sense

.subckt kapsi_ctl_nand2 a b y vdd vss
XMPA  y  a  vdd  vdd  sg13_hv_pmos  w=1.0u  l=0.45u
XMPB  y  b  vdd  vdd  sg13_hv_pmos  w=1.0u  l=0.45u
XMNA  y  a  n1   vss  sg13_hv_nmos  w=1.0u  l=0.45u  $ 2x for the series stack
XMNB  n1 b  vss  vss  sg13_hv_nmos  w=1.0u  l=0.45u
.ends kapsi_ctl_nand2

.subckt kapsi_ctl_nand3 a b c y vdd vss
XMPA  y  a  vdd  vdd  sg13_hv_pmos  w=1.0u  l=0.45u
XMPB  y  b  vdd  vdd  sg13_hv_pmos  w=1.0u  l=0.45u
XMPC  y  c  vdd  vdd  sg13_hv_pmos  w=1.0u  l=0.45u
XMNA  y  a  n1   vss  sg13_hv_nmos  w=1.5u  l=0.45u  $ 3x for the series stack
XMNB  n1 b  n2   vss  sg13_hv_nmos  w=1.5u  l=0.45u
XMNC  n2 c  vss  vss  sg13_hv_nmos  w=1.5u  l=0.45u
.ends kapsi_ctl_nand3

* phase-end delay: y follows a's fall about 0.3 us late and its rise one gate later
.subckt kapsi_ctl_delay a y vb vdd vss
XMB   b   vb  vdd  vdd  sg13_hv_pmos  w=2u    l=4u     $ one bias unit: the 1 uA copy
XMP   d   a   b    vdd  sg13_hv_pmos  w=1.0u  l=0.45u  $ switch only: the bias unit sets the current
XMN   d   a   vss  vss  sg13_hv_nmos  w=1.0u  l=0.45u  $ empties the capacitor in a few ns
XCD   d   vss cap_cmim  w=12u  l=12u                   $ 0.2 pF: 1 uA takes it to the next gate's threshold in about 0.3 us
XMPS  e   d   vdd  vdd  sg13_hv_pmos  w=0.5u  l=2u     $ long gates: little crowbar current while d passes slowly
XMNS  e   d   vss  vss  sg13_hv_nmos  w=0.5u  l=2u
XIV1  e   y   vdd  vss  kapsi_ctl_inv                   $ restores a full-speed edge for the NAND
.ends kapsi_ctl_delay

.subckt kapsi_ctl vdd vss vcore vb en cath anod dis son son_b aon aon_b tg tg_b present

* vcore presence detector
* Eighteen hv NMOS in series, gates on vcore, against a load copied from the bias (vb, the 1 uA
* unit of kapsi_ctl_delay): the stack is the level shifters' pull-down device, and the load's
* current does not rise with VDD, so the trip follows the shifters' NMOS floor over the corners
* and not the supply. Once vcore is taken absent (vok low), XMPS adds XMPH's current to the
* load, so vcore must come back about 30 mV above the level at which it tripped. ok falls at
* vcore 0.76 V (ff) to 0.92 V (ss) and rises 29 to 37 mV higher, each within 1 mV of that at
* the other end of the supply range; the lower trip is 122.9 mV (ff_cold) or more above the
* shifters' floor, the higher 127.5 mV (ss_hot) or more below the corner's vcore (trip bench,
* five corners, on 181235b). At ss, 0 C, 3.6 V the rising trip's mean + 3 sigma over 30
* mismatch draws is 0.956 V, 124 mV below vcore (detector bench at x_ss_cold_3v6, on 181235b).
XMPU  vlow   vb     vdd  vdd  sg13_hv_pmos  w=2u    l=9u     $ 0.45 uA (trip bench), 2/9 of the 2u/4u unit's 1.04 uA; the detector's whole draw with vcore present; 4.5 mV*um/sqrt(18 um2) = 1.1 mV
XMPH  vh     vb     vdd  vdd  sg13_hv_pmos  w=1u    l=16u    $ 0.13 uA more with vcore absent (hand run, five corners): the rising trip about 30 mV above the falling one; 1.1 mV as XMPU
XMPS  vlow   vok    vh   vdd  sg13_hv_pmos  w=0.5u  l=2u     $ switch, on while vok is low; the long gate turns it on over some ns: at 0.45u the safety bench stopped at the trip (failure notes)
XMSA  vlow   vcore  vs1  vss  sg13_hv_nmos  w=1u    l=0.45u  $ the shifters' pull-down device and length; 7 mV*um/sqrt(0.45 um2) = 10 mV each, about 2.5 mV for the 18 in series
XMSB  vs1    vcore  vs2  vss  sg13_hv_nmos  w=1u    l=0.45u
XMSC  vs2    vcore  vs3  vss  sg13_hv_nmos  w=1u    l=0.45u
XMSD  vs3    vcore  vs4  vss  sg13_hv_nmos  w=1u    l=0.45u
XMSE  vs4    vcore  vs5  vss  sg13_hv_nmos  w=1u    l=0.45u
XMSF  vs5    vcore  vs6  vss  sg13_hv_nmos  w=1u    l=0.45u
XMSG  vs6    vcore  vs7  vss  sg13_hv_nmos  w=1u    l=0.45u
XMSH  vs7    vcore  vs8  vss  sg13_hv_nmos  w=1u    l=0.45u
XMSI  vs8    vcore  vs9  vss  sg13_hv_nmos  w=1u    l=0.45u
XMSJ  vs9    vcore  vs10 vss  sg13_hv_nmos  w=1u    l=0.45u
XMSK  vs10   vcore  vs11 vss  sg13_hv_nmos  w=1u    l=0.45u
XMSL  vs11   vcore  vs12 vss  sg13_hv_nmos  w=1u    l=0.45u
XMSM  vs12   vcore  vs13 vss  sg13_hv_nmos  w=1u    l=0.45u
XMSN  vs13   vcore  vs14 vss  sg13_hv_nmos  w=1u    l=0.45u
XMSO  vs14   vcore  vs15 vss  sg13_hv_nmos  w=1u    l=0.45u
XMSP  vs15   vcore  vs16 vss  sg13_hv_nmos  w=1u    l=0.45u
XMSQ  vs16   vcore  vs17 vss  sg13_hv_nmos  w=1u    l=0.45u
XMSR  vs17   vcore  vss  vss  sg13_hv_nmos  w=1u    l=0.45u
XIV1  vlow   vok    vdd  vss  kapsi_ctl_inv

* vcore present, to the safe-state latch in kapsi_guard
XIV11 vok    vokb    vdd  vss  kapsi_ctl_inv
XIV12 vokb   present vdd  vss  kapsi_ctl_inv

* ok = en & vcore present
XND0  en  vok  okb  vdd  vss  kapsi_ctl_nand2
XIV2  okb ok   vdd  vss  kapsi_ctl_inv

* inverted inputs
XIV3  cath  cathb  vdd  vss  kapsi_ctl_inv
XIV4  anod  anodb  vdd  vss  kapsi_ctl_inv

* requests
XND1  ok    cath   anodb   sreqb  vdd  vss  kapsi_ctl_nand3
XND2  ok    anod   cathb   areqb  vdd  vss  kapsi_ctl_nand3
XND3  sreqb areqb  sa_off         vdd  vss  kapsi_ctl_nand2
* sa_off is high when either phase is requested
* idle rises about 0.3 us after a phase ends, so that the pad's capacitance on el gives its
* charge back through the electrode (two time constants of 10 kOhm and 15 pF) before the
* discharge gate can send it to ret. The delay ends well before the next half period of the
* sequencer's 1 MHz clock: a 1.5 us delay, whose edge fell near a clock edge, stopped ngspice
* in the benches that run the sequencer under d_cosim (failure notes).
XDL1  sa_off  idle  vb   vdd  vss  kapsi_ctl_delay
XND4  dis    idle  disreqb        vdd  vss  kapsi_ctl_nand2
* tg request = (dis & no phase) | !ok
XND5  disreqb  ok  treq           vdd  vss  kapsi_ctl_nand2

* drivers
* Each driver waits for the other two outputs themselves to fall (not for their inverted
* drive), so the TG and either phase never overlap by an inverter delay.
XIV6  sreqb  sreq    vdd  vss  kapsi_ctl_inv
XIV8  areqb  areq    vdd  vss  kapsi_ctl_inv
XND6  sreq   tg_off  aon_off  son_b  vdd  vss  kapsi_ctl_nand3
XND7  areq   tg_off  son_off  aon_b  vdd  vss  kapsi_ctl_nand3
XND8  treq   son_off aon_off  tg_b   vdd  vss  kapsi_ctl_nand3
XIV7  son_b  son     vdd  vss  kapsi_ctl_inv
XIV9  aon_b  aon     vdd  vss  kapsi_ctl_inv
XIV10 tg_b   tg      vdd  vss  kapsi_ctl_inv

* output sense
XSN1  son    son_off vdd  vss  kapsi_ctl_sense
XSN2  aon    aon_off vdd  vss  kapsi_ctl_sense
XSN3  tg     tg_off  vdd  vss  kapsi_ctl_sense

.ends kapsi_ctl
