.subckt ctrl CLK CEN WEN A0 A1 A2 A3 RWL PCHB WLEN WWLEN WE SAE CLOCK ADDR0 ADDR1 ADDR2 ADDR3 VDD VSS

* COLUMN CLOCK
* CLOCK clocks the sixteen data flops in the write drivers. The flops below take the pin itself,
* so ACT rises two gates after the edge.
xclockin CLK CLKB VDD VSS predriver
xclockout CLKB CLOCK VDD VSS driver

* INPUT FLOPS
xchipenable CEN CENB VDD VSS inv
xactive CENB CLK CLEAR ACT VDD VSS dffr
xwriteenable WEN WENB VDD VSS inv
xwrite WENB CLK WRITE VDD VSS dff
xread WRITE READ VDD VSS inv
xaddress0 A0 CLK ADDR0 VDD VSS dff
xaddress1 A1 CLK ADDR1 VDD VSS dff
xaddress2 A2 CLK ADDR2 VDD VSS dff
xaddress3 A3 CLK ADDR3 VDD VSS dff

* PRECHARGE RELEASE
* PCHB stays high until the replica wordline, and with it WL and WWL, is low again.
xpchdelay1 RWL RWLP1 VDD VSS inv
xpchdelay2 RWLP1 RWLP2 VDD VSS inv
xpchdelay3 RWLP2 RWLP3 VDD VSS inv
xpchdelay4 RWLP3 RWLP4 VDD VSS inv
xbusy0 ACT RWLP4 IDLE VDD VSS nor2
xbusy1 ACT RWLP4 IDLE VDD VSS nor2
xprecharge0 IDLE PCHB VDD VSS driver
xprecharge1 IDLE PCHB VDD VSS driver

* WRITE ENABLE
* WE waits for the data flops in the write drivers, which take the slower CLOCK.
xwedelay1 ACT ACTD1 VDD VSS predriver
xwedelay2 ACTD1 ACTD2 VDD VSS predriver
xwedelay3 ACTD2 ACTD3 VDD VSS inv
xwedelay4 ACTD3 ACTD4 VDD VSS inv
xwegate0 ACTD4 WRITE ACTD2 WEB VDD VSS nand3
xwegate1 ACTD4 WRITE ACTD2 WEB VDD VSS nand3
xwedriver0 WEB WE VDD VSS driver

* WORDLINE ENABLE
* WLEN takes PCHB itself rather than a delay, so the wordlines rise as soon as the precharge
* is off at every corner. In a write GO also waits for WE on its line, so the write drivers
* hold the bitlines before any wordline rises.
xwesense WE WEINV VDD VSS inv
xgo0 WRITE WEINV GO VDD VSS nand2
xgo1 WRITE WEINV GO VDD VSS nand2
xweon WEINV WEON VDD VSS inv
xwlgate0 PCHB GO ACT WLENB VDD VSS nand3
xwlgate1 PCHB GO ACT WLENB VDD VSS nand3
xwldriver0 WLENB WLEN VDD VSS driver
xwldriver1 WLENB WLEN VDD VSS driver
xwwlgate0 PCHB WEON ACTD2 WWLENB VDD VSS nand3
xwwlgate1 PCHB WEON ACTD2 WWLENB VDD VSS nand3
xwwldriver WWLENB WWLEN VDD VSS driver

* SENSE ENABLE
* Timed from the replica wordline, so a slow row driver also delays SAE. The gate waits for
* RWL near the rail, and the MOS load on SAEB1 makes its fall follow the nfet corner as the
* cells' read current does. Every later stage is tapered for a sharp SAE.
xsaegate RWL READ SAEB1 VDD VSS nand2
xsaedelay SAEB1 VSS moscap
xsaebuffer SAEB1 SAEP VDD VSS driver
xsaepredriver0 SAEP SAEB VDD VSS predriver
xsaepredriver1 SAEP SAEB VDD VSS predriver
xsaepredriver2 SAEP SAEB VDD VSS predriver
xsaedriver0 SAEB SAE VDD VSS driver
xsaedriver1 SAEB SAE VDD VSS driver
xsaedriver2 SAEB SAE VDD VSS driver

* CYCLE END
* CLEAR resets ACT, which drops WLEN and the replica, which in turn releases CLEAR. The chain
* sets the write wordline pulse, so it must not get shorter.
xenddelay1 RWL RWLE1 VDD VSS inv
xenddelay2 RWLE1 RWLE2 VDD VSS inv
xenddelay3 RWLE2 RWLE3 VDD VSS inv
xenddelay4 RWLE3 RWLE4 VDD VSS inv
xenddelay5 RWLE4 RWLE5 VDD VSS inv
xenddelay6 RWLE5 RWLE6 VDD VSS inv
xenddelay7 RWLE6 RWLE7 VDD VSS inv
xenddelay8 RWLE7 CLEAR VDD VSS inv
.ends ctrl
