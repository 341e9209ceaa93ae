v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rtrim: one trimmed rppd unit of the shaper, between a and b.
R(code) = base + code x step, code = 4.t2 + 2.t1 + t0: base 96.4 kohm (with three closed switches)
and step 8.3 kohm, so the seven equal steps span 96.4 to 154.1 kohm (tt). The span is the process
spread of the peaking time at 27 C and no more, so the step is as small as three bits allow: at equal
codes the slow process peaks 1.5 times later than the fast one; with the multiple-feedback shaper
(design notes 51, 52) the slow process trims to code 0, the fast one to code 6 and tt to code 3, in
steps of 6 %: after trim 0.97 to 1.05 us at the five corners (trim bench, schematic leaves). A bit at 1 opens its transmission gate
and puts its segment in series. The segments and switches sit at end b, which the shaper always
connects towards a summing node (fixed voltage), so the switches carry little swing.} -600 -1100 0 0 0.25 0.25 {}
C {iopin.sym} -560 -900 0 0 {name=p1 lab=a}
C {iopin.sym} -560 -870 0 0 {name=p2 lab=b}
C {ipin.sym} -560 -840 0 0 {name=p3 lab=t0}
C {ipin.sym} -560 -810 0 0 {name=p4 lab=t1}
C {ipin.sym} -560 -780 0 0 {name=p5 lab=t2}
C {iopin.sym} -560 -750 0 0 {name=p6 lab=vdd}
C {iopin.sym} -560 -720 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=RB w=0.5e-6 l=188.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 1 {name=l1 lab=a}
C {lab_pin.sym} 0 -770 0 1 {name=l2 lab=n1}
T {RB 0.5 x 188.75 um, 96.0 kohm; with three closed switches (0.1 to 0.6 kohm each at the
summing nodes' level, 1.7 kohm at the slow process) the base is about 96.4 kohm at tt. 0.5 um wide: its substrate capacitance grows with w squared at a given R.} 40 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RS4 w=0.5e-6 l=65.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 0 -570 0 1 {name=l4 lab=n2}
T {RS4 33.2 kohm (4 steps)} 40 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RS2 w=0.5e-6 l=32.48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l5 lab=n2}
C {lab_pin.sym} 0 -370 0 1 {name=l6 lab=n3}
T {RS2 16.6 kohm (2 steps)} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RS1 w=0.5e-6 l=16.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l7 lab=n3}
C {lab_pin.sym} 0 -170 0 1 {name=l8 lab=b}
T {RS1 8.3 kohm (1 step); 0.508 kohm/um and 0.1 kohm of ends (tt)} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MN4 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 420 -630 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 380 -600 0 0 {name=l10 lab=t2b}
C {lab_pin.sym} 420 -570 0 1 {name=l11 lab=n2}
C {lab_pin.sym} 420 -600 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MP4 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 620 -630 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 580 -600 0 0 {name=l14 lab=t2}
C {lab_pin.sym} 620 -570 0 1 {name=l15 lab=n2}
C {lab_pin.sym} 620 -600 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MN2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 420 -430 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=t1b}
C {lab_pin.sym} 420 -370 0 1 {name=l19 lab=n3}
C {lab_pin.sym} 420 -400 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 620 -430 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 580 -400 0 0 {name=l22 lab=t1}
C {lab_pin.sym} 620 -370 0 1 {name=l23 lab=n3}
C {lab_pin.sym} 620 -400 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MN1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 420 -230 0 1 {name=l25 lab=n3}
C {lab_pin.sym} 380 -200 0 0 {name=l26 lab=t0b}
C {lab_pin.sym} 420 -170 0 1 {name=l27 lab=b}
C {lab_pin.sym} 420 -200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 620 -230 0 1 {name=l29 lab=n3}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=t0}
C {lab_pin.sym} 620 -170 0 1 {name=l31 lab=b}
C {lab_pin.sym} 620 -200 0 1 {name=l32 lab=vdd}
T {MN1..4 / MP1..4: transmission gates 12/0.13 (two fingers of 6) on both sides across the segments,
flat over the 0.45..0.75 V that the inner nodes of R2 reach at 40 fC (an NMOS-led gate rose to several
kohm near the top of that range at ss_cold and made the gain grow with the charge). At the slow process
and 1.08 V the summing nodes sit near 0.6 V, where both devices are weak: with 6/0.13 a closed switch
was about 3.4 kohm at 27 C, 5.2 at -20 C and 1.4 at 85 C, and the three closed switches of code 0 moved the
slow process's peak by +5.6 % (cold) and -2.7 % (hot) about 27 C. At 12/0.13 it is 1.7 kohm at 27 C and the
move +3.1 and -0.9 %. Not wider: their junctions load every inner node of the series strings R1 and R2
(20 um gates raised the channel's gain by a quarter), and the gates load t0..t2 (15.2 fF a unit,
0.21 pF for the shaper's 14 units, trim_load bench, against the register's 0.25 pF).} 400 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 -630 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -600 0 0 {name=l34 lab=t2}
C {lab_pin.sym} 1020 -570 0 1 {name=l35 lab=t2b}
C {lab_pin.sym} 1020 -600 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -480 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 -510 0 1 {name=l37 lab=t2b}
C {lab_pin.sym} 980 -480 0 0 {name=l38 lab=t2}
C {lab_pin.sym} 1020 -450 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -480 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1320 -630 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1280 -600 0 0 {name=l42 lab=t1}
C {lab_pin.sym} 1320 -570 0 1 {name=l43 lab=t1b}
C {lab_pin.sym} 1320 -600 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -480 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1320 -510 0 1 {name=l45 lab=t1b}
C {lab_pin.sym} 1280 -480 0 0 {name=l46 lab=t1}
C {lab_pin.sym} 1320 -450 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 -480 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MPI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 -630 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1580 -600 0 0 {name=l50 lab=t0}
C {lab_pin.sym} 1620 -570 0 1 {name=l51 lab=t0b}
C {lab_pin.sym} 1620 -600 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -480 0 0 {name=MNI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 -510 0 1 {name=l53 lab=t0b}
C {lab_pin.sym} 1580 -480 0 0 {name=l54 lab=t0}
C {lab_pin.sym} 1620 -450 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1620 -480 0 1 {name=l56 lab=vss}
T {MPI*/MNI*: minimum inverters 1/0.13 and 0.5/0.13 for the gates' complements;
static bits, so size only sets the load on the trim register.} 1000 -420 0 0 0.2 0.2 {}
C {capa.sym} 1000 -200 0 0 {name=CWB m=1 value=5f}
C {lab_pin.sym} 1000 -230 0 1 {name=l57 lab=n1}
C {lab_pin.sym} 1000 -170 0 1 {name=l58 lab=vss}
T {CWB: estimated wire load on the segment chain (the rppd model carries its own substrate capacitance).} 1000 -130 0 0 0.2 0.2 {}
