* ==============================================================================
* ramp_fraction.spice    1/8, 1/4 and 1/2 unit cells from a current divider
* ==============================================================================

.subckt ramp_fraction outp outn f0 f1 f2 vbn vbd vdd vss

* ------------------------------------------------------------------------------
* Half cell steering (f2)
* ------------------------------------------------------------------------------
xmpi2  fbar2 f2    vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; same as unit input inverter, widened with it
xmni2  fbar2 f2    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; same as unit input inverter
xmpp2a fb2   f2    vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; unit NAND pull-up, widened with it
xmpp2b fb2   fd2   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; unit NAND pull-up, widened with it
xmnp2a fb2   f2    sp2   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit NAND stack, lengthened with it
xmnp2b sp2   fd2   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit NAND stack, lengthened with it, fed-back gate at vss
xmpn2a fd2   fbar2 vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; unit NAND pull-up, widened with it
xmpn2b fd2   fb2   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; unit NAND pull-up, widened with it
xmnn2a fd2   fbar2 sn2   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit NAND stack, lengthened with it
xmnn2b sn2   fb2   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit NAND stack, lengthened with it, fed-back gate at vss
xmsn2  outn  fd2   cs2   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.50  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit steering switch
xmsp2  outp  fb2   cs2   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.50  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit steering switch

* ------------------------------------------------------------------------------
* Quarter cell steering (f1)
* ------------------------------------------------------------------------------
xmpi1  fbar1 f1    vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; same as unit input inverter, widened with it
xmni1  fbar1 f1    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; same as unit input inverter
xmpp1a fb1   f1    vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; unit NAND pull-up, widened with it
xmpp1b fb1   fd1   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; unit NAND pull-up, widened with it
xmnp1a fb1   f1    sp1   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit NAND stack, lengthened with it
xmnp1b sp1   fd1   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit NAND stack, lengthened with it, fed-back gate at vss
xmpn1a fd1   fbar1 vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; unit NAND pull-up, widened with it
xmpn1b fd1   fb1   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; unit NAND pull-up, widened with it
xmnn1a fd1   fbar1 sn1   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit NAND stack, lengthened with it
xmnn1b sn1   fb1   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit NAND stack, lengthened with it, fed-back gate at vss
xmsn1  outn  fd1   cs1   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.50  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit steering switch
xmsp1  outp  fb1   cs1   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.50  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit steering switch

* ------------------------------------------------------------------------------
* Eighth cell steering (f0)
* ------------------------------------------------------------------------------
xmpi0  fbar0 f0    vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; same as unit input inverter, widened with it
xmni0  fbar0 f0    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; same as unit input inverter
xmpp0a fb0   f0    vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; unit NAND pull-up, widened with it
xmpp0b fb0   fd0   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; unit NAND pull-up, widened with it
xmnp0a fb0   f0    sp0   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit NAND stack, lengthened with it
xmnp0b sp0   fd0   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit NAND stack, lengthened with it, fed-back gate at vss
xmpn0a fd0   fbar0 vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; unit NAND pull-up, widened with it
xmpn0b fd0   fb0   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; unit NAND pull-up, widened with it
xmnn0a fd0   fbar0 sn0   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit NAND stack, lengthened with it
xmnn0b sn0   fb0   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit NAND stack, lengthened with it, fed-back gate at vss
xmsn0  outn  fd0   cs0   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.50  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit steering switch
xmsp0  outp  fb0   cs0   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.50  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; unit steering switch

* ------------------------------------------------------------------------------
* Divider and its gate line
* ------------------------------------------------------------------------------
xdiv   cs2   cs1   cs0   vdiv  vbn   vdd   vss   ramp_divider
xbuf   vbd   vdiv  vdiv  vbn   vdd   vss   ramp_divider_buffer

.ends ramp_fraction
