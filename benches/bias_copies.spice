* moomix bias device copies
* Copies of the mix_bias devices that must stay saturated, at the sizes of the
* schematic, biased from the bias's labelled nets through unity-gain sources, so
* they draw nothing from it. The drawn bias splits devices into fingers and
* renumbers them, so a bench reads saturation voltages from these copies.
* PTR is left out, because the replica runs it in triode on purpose.

* node followers
EBVDD b_vdda 0 VDDA 0 1
EBGP b_vgp 0 xdut.xbias.vgp 0 1
EBGN b_vgn 0 xdut.xbias.vgn 0 1
EBR1 b_nr1 0 xdut.xbias.nr1 0 1
EBB1 b_vb1r 0 xdut.xbias.vb1r 0 1
EBB2 b_vb2r 0 xdut.xbias.vb2r 0 1
EBA b_a 0 xdut.xbias.a 0 1
EBX b_x 0 xdut.xbias.x 0 1
EBZ b_z 0 xdut.xbias.z 0 1
EBPR b_vbpr 0 xdut.xbias.vbpr 0 1
EBSR b_sr 0 xdut.xbias.sr 0 1
EBLO b_vlocm 0 VLOCM 0 1

* constant-gm loop
XBMA b_vgn b_vgn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBMB b_vgp b_vgn b_nr1 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74
XBPA b_vgn b_vgp b_vdda b_vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBPB b_vgp b_vgp b_vdda b_vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Gm replicas
XBPV1 b_vb1r b_vgp b_vdda b_vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=18.7 ps=18.7
XBNV1 b_vb1r b_vb1r 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBPV2 b_vb2r b_vgp b_vdda b_vdda sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74
XBNV2 b_vb2r b_vb2r 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail current loop
XBPI b_a b_vgp b_vdda b_vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBMC1 b_a b_x 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBMC2 b_z b_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBPZ b_z b_z b_vdda b_vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
XBPO b_x b_z b_vdda b_vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58

* tail replica and quad common mode
XBMC3 b_vbpr b_a 0 0 sky130_fd_pr__nfet_01v8 w=11.1 l=0.5 nf=2 ad=1.610 as=3.219 pd=6.13 ps=12.26
XBPBP b_vbpr b_vbpr b_vdda b_vdda sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBSWR b_vlocm b_vlocm b_sr b_vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBMC4 b_vlocm b_a 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.5 nf=2 ad=0.972 as=1.943 pd=3.93 ps=7.86
