v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sh_amp: the shaper's amplifier (A1 and A2), a folded cascode with a true PMOS pair.
PMOS tail MT (80 uA), pair MIP/MIN (40 uA each, bulk on the tail node), NMOS sinks MNA/MNB (45 uA each),
NMOS cascodes MNCA/MNCB (5 uA each), wide-swing cascoded PMOS mirror MPA/MPB + MPCA/MPCB.
inn (gate of MIN, folding into the output side) is the inverting input, inp the reference input.
Output swings from about 0.2 V above vss to 0.2 V below vdd. One pole at out, set by CC: stable into the shaper's RC feedback.} -600 -1000 0 0 0.25 0.25 {}
C {ipin.sym} -560 -800 0 0 {name=p1 lab=inn}
C {ipin.sym} -560 -770 0 0 {name=p2 lab=inp}
C {opin.sym} -560 -740 0 0 {name=p3 lab=out}
C {ipin.sym} -560 -710 0 0 {name=p4 lab=vbp}
C {ipin.sym} -560 -680 0 0 {name=p5 lab=vbpc}
C {ipin.sym} -560 -650 0 0 {name=p6 lab=vbn}
C {ipin.sym} -560 -620 0 0 {name=p7 lab=vbnc}
C {iopin.sym} -560 -590 0 0 {name=p8 lab=vdd}
C {iopin.sym} -560 -560 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MT l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.6u pd=83.04u}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -770 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=vdd}
T {MT 80/2, 8 fingers, 80 uA at the bias copy's density (1 uA/um): the pair's current sets the amplifier's noise.} 60 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -600 0 0 {name=MIP l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33.4p ad=30.4p ps=186.7u pd=166.1u}
C {lab_pin.sym} -180 -630 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -220 -600 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -180 -570 0 1 {name=l7 lab=fm}
C {lab_pin.sym} -180 -600 0 1 {name=l8 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MIN l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33.4p ad=30.4p ps=186.7u pd=166.1u}
C {lab_pin.sym} 220 -630 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 180 -600 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -570 0 1 {name=l11 lab=fo}
C {lab_pin.sym} 220 -600 0 1 {name=l12 lab=tail}
T {MIP/MIN 160/1, 16 fingers, 40 uA each (deep weak inversion, gm/Id near its maximum).
L = 1 um keeps the gate area (and A1's summing-node capacitance) at half of an L = 2 um pair of the
same width; 160 um2 still keeps the offset below the first cut's 0.8 mV sigma. Bulk on the tail removes
the body effect, which the input level near vdd - 0.6 V at ss_cold (tail headroom) needs.} 260 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MNA l=4u w=45u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} -180 -230 0 1 {name=l13 lab=fm}
C {lab_pin.sym} -220 -200 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} -180 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -180 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MNB l=4u w=45u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.9p ad=9.9p ps=56.2u pd=56.2u}
C {lab_pin.sym} 220 -230 0 1 {name=l17 lab=fo}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 220 -170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=vss}
T {MNA/MNB 45/4, 5 fingers, 45 uA at the bias copy's density: 5 uA more than the pair leaves a
small cascode branch, so the sinks carry little more than the pair. Long L gives low gm (their noise
referred to the pair scales with the gm ratio).} 260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -380 0 0 {name=MNCA l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} -180 -410 0 1 {name=l21 lab=dm}
C {lab_pin.sym} -220 -380 0 0 {name=l22 lab=vbnc}
C {lab_pin.sym} -180 -350 0 1 {name=l23 lab=fm}
C {lab_pin.sym} -180 -380 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -380 0 0 {name=MNCB l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 220 -410 0 1 {name=l25 lab=out}
C {lab_pin.sym} 180 -380 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} 220 -350 0 1 {name=l27 lab=fo}
C {lab_pin.sym} 220 -380 0 1 {name=l28 lab=vss}
T {MNCA/MNCB 5/1 cascodes, 5 uA (the bias copy's density, so the folding nodes keep their level).} 260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MPA l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 620 -830 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 -800 0 0 {name=l30 lab=dm}
C {lab_pin.sym} 620 -770 0 1 {name=l31 lab=pa}
C {lab_pin.sym} 620 -800 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -800 0 0 {name=MPB l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1020 -830 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -800 0 0 {name=l34 lab=dm}
C {lab_pin.sym} 1020 -770 0 1 {name=l35 lab=pb}
C {lab_pin.sym} 1020 -800 0 1 {name=l36 lab=vdd}
T {MPA/MPB 10/2 mirror, 5 uA: a small branch current keeps the mirror's noise current small.} 1060 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -620 0 0 {name=MPCA l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 620 -650 0 1 {name=l37 lab=pa}
C {lab_pin.sym} 580 -620 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 620 -590 0 1 {name=l39 lab=dm}
C {lab_pin.sym} 620 -620 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -620 0 0 {name=MPCB l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1020 -650 0 1 {name=l41 lab=pb}
C {lab_pin.sym} 980 -620 0 0 {name=l42 lab=vbpc}
C {lab_pin.sym} 1020 -590 0 1 {name=l43 lab=out}
C {lab_pin.sym} 1020 -620 0 1 {name=l44 lab=vdd}
T {MPCA/MPCB 10/1 cascodes at the first cut's density: their gate vbpc holds
pa and pb about 0.12 V below vdd.} 1060 -670 0 0 0.2 0.2 {}
C {capa.sym} 600 -200 0 0 {name=CWT m=1 value=10f}
C {lab_pin.sym} 600 -230 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 600 -170 0 1 {name=l46 lab=vss}
C {capa.sym} 700 -200 0 0 {name=CWO m=1 value=20f}
C {lab_pin.sym} 700 -230 0 1 {name=l47 lab=out}
C {lab_pin.sym} 700 -170 0 1 {name=l48 lab=vss}
C {capa.sym} 800 -200 0 0 {name=CWN m=1 value=10f}
C {lab_pin.sym} 800 -230 0 1 {name=l49 lab=inn}
C {lab_pin.sym} 800 -170 0 1 {name=l50 lab=vss}
T {CW*: estimated wire loads until the cell is drawn.} 600 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=CC model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=l51 lab=out}
C {lab_pin.sym} 900 -170 0 1 {name=l52 lab=vss}
T {CC 18.2 um MIM, 0.5 pF at out: brings A2's crossing from 21 to 13 MHz, below the mirror's
pole at dm (phase margin 59 to 74 deg at tt), and cuts the band of A2's noise at v2.} 940 -250 0 0 0.2 0.2 {}
