.subckt ctrl CLK CEN WEN A0 A1 A2 A3 RWL PCHB WLEN WWLEN WE SAE CLOCK ADDR0 ADDR1 ADDR2 ADDR3 VDD VSS

* COLUMN CLOCK
* CLOCK clocks the sixteen data flops in the write drivers. It pulses only for an accepted write,
* so the data flops hold their word through every read and every edge that no cycle takes.
xchipenable CEN CENB VDD VSS inv
xwriteenable WEN WENB VDD VSS inv
xclockin CLK ENABLE WRITING CLKB VDD VSS nand3
xclockout CLKB CLOCK VDD VSS driver

* CLOCK GATE
* READY is high while no cycle runs. The two latches are open while CLK is low and hold through
* the high phase, so READY rising at the end of a long cycle, or a WEN that falls late, waits for
* the next edge and never gives a late or an extra edge.
xready ACT CLEAR READY VDD VSS nor2
xenable READY CENB CLK ENABLE VDD VSS latch
xwriting WENB CENB CLK WRITING VDD VSS latch

* INPUT FLOPS
* Each flop's slave takes an edge only while ENABLE holds, so an edge that the cycle flop does not
* take changes no flop. Gating the slaves rather than the clock leaves the flops on CLK itself, so
* the access and the setups and holds of the pins keep their clock path. CEN is in ENABLE, so the
* cycle flop's D is tied high.
xactive VDD CLK CLEAR ENABLE ACT VDD VSS dffr
xwrite WENB CLK ENABLE WRITE VDD VSS dff
xread WRITE READ VDD VSS inv
xaddress0 A0 CLK ENABLE ADDR0 VDD VSS dff
xaddress1 A1 CLK ENABLE ADDR1 VDD VSS dff
xaddress2 A2 CLK ENABLE ADDR2 VDD VSS dff
xaddress3 A3 CLK ENABLE ADDR3 VDD VSS dff

* PRECHARGE RELEASE
* PCHB stays high until the replica wordline, and with it WL and WWL, is low again.
xpchdelay1 RWL RWLP1 VDD VSS inv
xpchdelay2 RWLP1 RWLP2 VDD VSS inv
xpchdelay3 RWLP2 RWLP3 VDD VSS inv
xpchdelay4 RWLP3 RWLP4 VDD VSS inv
xbusy ACT RWLP4 IDLE VDD VSS nor2
xprecharge0 IDLE PCHB VDD VSS driver
xprecharge1 IDLE PCHB VDD VSS driver

* WRITE ENABLE
* WE follows ACT by four gates, while the data flops in the write drivers settle two gates after
* CLOCK. WWLEN waits two gates more for WEON, so the bitlines carry the new data before it rises.
xwedelay1 ACT ACTD1 VDD VSS predriver
xwedelay2 ACTD1 ACTD2 VDD VSS predriver
xwegate WRITE ACTD2 WEB VDD VSS nand2
xwedriver0 WEB WE VDD VSS driver

* WORDLINE ENABLE
* WLEN takes PCHB itself rather than a delay, so the wordlines rise as soon as the precharge
* is off at every corner. In a write GO also waits for WE on its line, so the write drivers
* hold the bitlines before any wordline rises.
xwesense WE WEINV VDD VSS inv
xgo0 WRITE WEINV GO VDD VSS nand2
xgo1 WRITE WEINV GO VDD VSS nand2
xweon WEINV WEON VDD VSS predriver
* WLEN and WWLEN reach only the four low predecode gates and the replica's gate, so a
* predriver serves each.
xwlgate PCHB GO ACT WLENB VDD VSS nand3
xwldriver WLENB WLEN VDD VSS predriver
xwwlgate PCHB WEON ACTD2 WWLENB VDD VSS nand3
xwwldriver WWLENB WWLEN VDD VSS predriver

* SENSE ENABLE
* Timed from the replica wordline, so a slow row driver also delays SAE. The gate waits for
* RWL near the rail, and the MOS load on SAEB1 makes its fall follow the nfet corner as the
* cells' read current does. Every later stage is tapered for a sharp SAE.
xsaegate RWL READ SAEB1 VDD VSS nand2
xsaedelay SAEB1 VSS moscap
xsaebuffer SAEB1 SAEP VDD VSS predriver
xsaepredriver0 SAEP SAEB VDD VSS predriver
xsaepredriver1 SAEP SAEB VDD VSS predriver
xsaedriver0 SAEB SAE VDD VSS driver
xsaedriver1 SAEB SAE VDD VSS driver

* CYCLE END
* CLEAR resets ACT, which drops WLEN and the replica, which in turn releases CLEAR. The chain
* sets the write wordline pulse, so it must not get shorter. A read ends as soon as SAE fires,
* which shortens the read cycle. SAE stays high until the replica is low.
* The chain runs in writes only. Its first stage is timed by an nfet stack into two MOS loads,
* which the slow-pfet corners barely stretch, so the write pulse keeps its 4 ns at ff 1.0 V
* without the pfet stages lengthening it at sf and ss.
xenddelay1 RWL WRITE RWLE1 VDD VSS nand2
xenddelayload0 RWLE1 VSS moscap
xenddelayload1 RWLE1 VSS moscap
xenddelay2 RWLE1 RWLE2 VDD VSS inv
xenddelay3 RWLE2 RWLE3 VDD VSS inv
xenddelay4 RWLE3 RWLE4 VDD VSS inv
xenddelay5 RWLE4 RWLE5 VDD VSS inv
xenddelay6 RWLE5 RWLE6 VDD VSS inv
xenddelay7 RWLE6 RWLE7 VDD VSS inv
xendgate RWLE7 SAEB CLEAR VDD VSS nand2
.ends ctrl
