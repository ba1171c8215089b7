.subckt dcc_outbuf vdd vss ip in outp outn

* ip to outp, two inversions
XMN1P ipb ip vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 7 fF on the nfet 1 / pfet 2 source
XMP1P ipb ip vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2:1; a wider pfet moves the common duty error negative
XMN2P outp ipb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 54 ps fall at tt into four inv_4 and 20 fF, drawn
XMP2P outp ipb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8.6 nf=2 ad=1.247 as=2.494 pd=9.18 ps=18.36 $ 8.6/3.5 centers the common duty error over corners

* in to outn, same sizes
XMN1N inb in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1N inb in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2N outn inb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMP2N outn inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8.6 nf=2 ad=1.247 as=2.494 pd=9.18 ps=18.36

* cross-coupled latch on the first-stage outputs
* It sits where the edges are slow (55-65 ps), so it has time to pull the crossings together, and the
* second stage alone sets the output edges. A latch of half to three quarters of the last stage on outp/outn
* removed almost none of the input skew at tt and ss_cold and slowed the edges.
XMNLP ipb inb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2/3 of the first-stage nfet, so the first stage overrides it
XMPLP ipb inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 5/6 of the first-stage pfet
XMNLN inb ipb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPLN inb ipb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends
