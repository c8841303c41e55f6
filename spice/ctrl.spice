.subckt ctrl CLK CEN WEN A0 A1 A2 A3 RWL PCHB WLEN WWLEN WE SAE CLOCK ADDR0 ADDR1 ADDR2 ADDR3 VDD VSS

* COLUMN CLOCK
* CLOCK clocks the sixteen data flops in the write drivers. It pulses only for an accepted write,
* so the data flops hold their word through every read and every edge that no cycle takes.
xchipenable CEN CENB VDD VSS inv
xwriteenable WEN WENB VDD VSS inv
xclockin CLK ENABLE WRITING CLKB VDD VSS nand3
xclockout CLKB CLOCK VDD VSS driver

* CLOCK GATE
* READY is high while no cycle runs, with CLEAR low and the precharge back on. PCHB rather than ACT,
* since in a read CLEAR falls as soon as ACT is reset, before the replica is low. The two latches
* are open while CLK is low and hold through the high phase, so READY rising at the end of a long
* cycle, or a WEN that falls late, waits for the next edge and never gives a late or an extra edge.
xready CLEAR PCHB READY VDD VSS nor2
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
* PCHB stays high until the replica wordline, and with it WL and WWL, is low again. Two NOR2s
* raise IDLE, whose rise carries the drivers' gates and starts the precharge.
xpchdelay1 RWL RWLP1 VDD VSS invreturn
xpchdelay2 RWLP1 RWLP2 VDD VSS predriver
xbusy0 ACT RWLP2 IDLE VDD VSS nor2
xbusy1 ACT RWLP2 IDLE VDD VSS nor2
xprecharge0 IDLE PCHB VDD VSS driver
xprecharge1 IDLE PCHB VDD VSS driver

* WRITE ENABLE
* WE rises two gates after ACT. A data flop that settles after it turns the bitlines round well
* before WWL, which is three pfet rises behind WE.
xwegate WRITE ACT WEB VDD VSS nand2
xwedriver0 WEB WE VDD VSS driver

* WORDLINE ENABLE
* In a read GO follows ACT, in a write it waits for WE, so that WL, and with it the replica, rises
* with WWL. A WL that rose first let each cell draw its read current from the bitline that its
* write driver holds high, 1.45 uW at tt 1.2 V. WWL waits for WE itself, so the write drivers
* hold the bitlines before it rises.
xreadactive ACT READ ACTREADB VDD VSS nand2
xwesense WE WEINV VDD VSS inv
xgo ACTREADB WEINV GO VDD VSS nand2
xwlgate PCHB GO DONEB WLENB VDD VSS nand3
xwldriver WLENB WLEN VDD VSS predriver
xwwlgate PCHB WE DONEB WWLENB VDD VSS nand3
xwwldriver WWLENB WWLEN VDD VSS predriver

* SENSE ENABLE
* Timed from the replica wordline, so a slow row driver also delays SAE. The gate waits for
* RWL near the rail, and the MOS load with the drivers' gates on SAEB1 makes its fall follow
* the nfet corner as the cells' read current does. The drivers take SAEB1 itself, so that no
* pfet rise but SAE's own lies between the replica and the sense amplifiers.
xsaegate RWL READ SAEB1 VDD VSS nand2
xsaedelay SAEB1 VSS moscap
xsaedriver0 SAEB1 SAE VDD VSS driver
xsaedriver1 SAEB1 SAE VDD VSS driver
* SAEON is low from SAE's rise until GO falls after ACT's reset, and not until SAE is low, since
* SAEB1 rises slowly under the drivers' gates. GO rather than ACT makes sure that WLEN cannot rise
* again as DONEB returns.
xsaesense SAE GO SAEON VDD VSS nand2

* CYCLE END
* A read ends when SAE fires and a write after the end chain. DONEB drops the enables at once,
* while CLEAR resets ACT, which the next edge needs low. In a read CLEAR falls once GO is low,
* in a write once the replica is low and the chain has recovered.
* The chain's first stage is timed by a narrow, long nfet stack into a MOS load, which the
* slow-pfet corners barely stretch, so the write pulse keeps its 4 ns at ff 1.0 V without
* the pfet stages lengthening it at sf and ss.
xenddelay1 RWL WRITE RWLE1 VDD VSS nand2weak
xenddelayload RWLE1 VSS moscap
xenddelay2 RWLE1 RWLE2 VDD VSS inv
xenddelay3 RWLE2 RWLE3 VDD VSS invreturn
xendgate RWLE3 SAEON CLEAR VDD VSS nand2
xdone CLEAR DONEB VDD VSS predriverreturn
.ends ctrl
