.subckt ctrl CLK CEN WEN A0 A1 A2 A3 RWL PCHB WLEN WWLEN WE SAE CLOCK ADDR0 ADDR1 ADDR2 ADDR3 VDD VSS

* CLOCK BUFFER
* CLOCK also clocks the sixteen data flops in the write drivers.
xclockin CLK CLKB VDD VSS inv
xclockout CLKB CLOCK VDD VSS wldrv

* INPUT FLOPS
xchipenable CEN CENB VDD VSS inv
xactive CENB CLOCK CLEAR ACT VDD VSS dffr
xwriteenable WEN WENB VDD VSS inv
xwrite WENB CLOCK WRITE VDD VSS dff
xread WRITE READ VDD VSS inv
xaddress0 A0 CLOCK ADDR0 VDD VSS dff
xaddress1 A1 CLOCK ADDR1 VDD VSS dff
xaddress2 A2 CLOCK ADDR2 VDD VSS dff
xaddress3 A3 CLOCK ADDR3 VDD VSS dff

* PRECHARGE RELEASE
* PCHB stays high until the replica wordline, and with it WL and WWL, is low again.
xpchdelay1 RWL RWLP1 VDD VSS inv
xpchdelay2 RWLP1 RWLP2 VDD VSS inv
xpchdelay3 RWLP2 RWLP3 VDD VSS inv
xpchdelay4 RWLP3 RWLP4 VDD VSS inv
xbusy ACT RWLP4 IDLE VDD VSS nor2
xprecharge0 IDLE PCHB VDD VSS wldrv
xprecharge1 IDLE PCHB VDD VSS wldrv

* WORDLINE ENABLE
* The delay lets the precharge open and the write drivers start before any wordline rises.
xwldelay1 ACT ACTD1 VDD VSS inv
xwldelay2 ACTD1 ACTD2 VDD VSS inv
xwldelay3 ACTD2 ACTD3 VDD VSS inv
xwldelay4 ACTD3 ACTD4 VDD VSS inv
xwlgate ACT ACTD4 WLENB VDD VSS nand2
xwldriver WLENB WLEN VDD VSS wldrv

* WRITE ENABLES
* WWLEN is decoded beside WLEN rather than from it, so both wordlines of a write rise together.
xwegate ACT WRITE WEB VDD VSS nand2
xwedriver WEB WE VDD VSS wldrv
xwwlgate ACT ACTD4 WRITE WWLENB VDD VSS nand3
xwwldriver WWLENB WWLEN VDD VSS wldrv

* SENSE ENABLE
* Timed from the replica wordline, so a slow row driver also delays SAE.
xsaedelay1 RWL RWLD1 VDD VSS inv
xsaedelay2 RWLD1 RWLD2 VDD VSS inv
xsaegate RWLD2 READ SAEB VDD VSS nand2
xsaedriver SAEB SAE VDD VSS wldrv

* CYCLE END
* CLEAR resets ACT, which drops WLEN and the replica, which in turn releases CLEAR.
xenddelay1 RWLD2 RWLE1 VDD VSS inv
xenddelay2 RWLE1 RWLE2 VDD VSS inv
xenddelay3 RWLE2 RWLE3 VDD VSS inv
xenddelay4 RWLE3 RWLE4 VDD VSS inv
xenddelay5 RWLE4 RWLE5 VDD VSS inv
xenddelay6 RWLE5 RWLE6 VDD VSS inv
xenddelay7 RWLE6 RWLE7 VDD VSS inv
xenddelay8 RWLE7 CLEAR VDD VSS inv
.ends ctrl
