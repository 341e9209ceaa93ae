v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sh_amp: the shaper's amplifier (A1 and A2), two stages with an NMOS input pair and a Miller capacitor.
First stage: NMOS tail MT (52 uA) on vbn, pair MIN/MIP, PMOS mirror MPA/MPB. Second stage: PMOS MPO on o1
and NMOS sink MNO (52 uA) on vbn, CC with RZ from o1 to out. inn (on the mirror's diode side) is the
inverting input, inp the reference input.
A folded cascode does not fit: A1's output idles at vin (0.98 V at ff_hot, VDD 1.32 V), which leaves 0.34 V
for two PMOS, and A2's idles at vlo (0.37 V at ff_hot) with two NMOS below it, while each device needs its
Vdsat (about 0.13 V in weak inversion at 85 C) and 50 mV. The output stage has one device at each rail.} -600 -1100 0 0 0.25 0.25 {}
C {ipin.sym} -560 -800 0 0 {name=p1 lab=inn}
C {ipin.sym} -560 -770 0 0 {name=p2 lab=inp}
C {opin.sym} -560 -740 0 0 {name=p3 lab=out}
C {ipin.sym} -560 -710 0 0 {name=p4 lab=vbn}
C {iopin.sym} -560 -680 0 0 {name=p5 lab=vdd}
C {iopin.sym} -560 -650 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MT l=4u w=53u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.66p ad=10.07p ps=68u pd=56.8u}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {MT 53/4, 10 fingers of 5.3/4: ten copies of vbn's diode (5.3u/4u at 4 P units), 52 uA at 27 C
(35 uA at ss_cold, 70 uA at ff_hot). Its drain keeps 0.26 V (121 mV above Vdsat) with A2's inputs
at 0.568 V, ss_cold, and A1's 0.28 V (146 mV above) at 0.597 V (scratch op, schematic).} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -400 0 0 {name=MIN l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.64u pd=83.04u}
C {lab_pin.sym} -180 -430 0 1 {name=l5 lab=dm}
C {lab_pin.sym} -220 -400 0 0 {name=l6 lab=inn}
C {lab_pin.sym} -180 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -180 -400 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MIP l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.64u pd=83.04u}
C {lab_pin.sym} 220 -430 0 1 {name=l9 lab=o1}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 220 -370 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 -400 0 1 {name=l12 lab=vss}
T {MIN/MIP 80/1, 8 fingers of 10/1, 26 uA each: weak inversion (0.33 uA/um), gm/Id near its maximum.
80 um2 each for the offset, which A2 multiplies by 1 + g2. A wider pair would lower Vgs and take
room from MT at ss_cold; this one gives the pair 66 mV above Vdsat with A1's inputs at 0.99 V, ff_hot,
the tightest room in either amplifier (scratch op, schematic).} 260 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -800 0 0 {name=MPA l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.64u pd=83.04u}
C {lab_pin.sym} -180 -830 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -220 -800 0 0 {name=l14 lab=dm}
C {lab_pin.sym} -180 -770 0 1 {name=l15 lab=dm}
C {lab_pin.sym} -180 -800 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MPB l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.64u pd=83.04u}
C {lab_pin.sym} 220 -830 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 180 -800 0 0 {name=l18 lab=dm}
C {lab_pin.sym} 220 -770 0 1 {name=l19 lab=o1}
C {lab_pin.sym} 220 -800 0 1 {name=l20 lab=vdd}
T {MPA/MPB 80/1, 8 fingers of 10/1, 26 uA: W/L 80 holds Vsg to 0.36 V at ff_hot, which sets the pair's
drains high enough for A1's inputs at 0.99 V. L = 1 keeps MPO, which copies this density, small on o1.} 260 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MPO l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33.4p ad=30.4p ps=186.68u pd=166.08u}
C {lab_pin.sym} 620 -830 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -800 0 0 {name=l22 lab=o1}
C {lab_pin.sym} 620 -770 0 1 {name=l23 lab=out}
C {lab_pin.sym} 620 -800 0 1 {name=l24 lab=vdd}
T {MPO 160/1, 16 fingers of 10/1: twice MPA for twice its current (MNO's 52 uA), so o1 rests at dm's level
and the first stage has no systematic offset: A1's input offset (sum1 - vref1) is -0.19 to -0.27 mV and
A2's -0.10 to +0.51 mV at the five corners (dc bench, a1_offset_mv and a2_offset_mv, schematic).} 660 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MNO l=4u w=53u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.66p ad=10.07p ps=68u pd=56.8u}
C {lab_pin.sym} 620 -430 0 1 {name=l25 lab=out}
C {lab_pin.sym} 580 -400 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 620 -370 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 -400 0 1 {name=l28 lab=vss}
T {MNO 53/4, 10 fingers: the same ten copies of vbn's diode as MT, 52 uA (36 uA at ss_cold). At 40 fC
v1 falls 0.25 V within the CSA's rise, and MNO sinks that edge through CC, C1 and Ra: with half of
this current A1 slewed, sum1 left vref1 by 0.1 V and Mp's exponential current gave 1.3 % INL at ss_cold.} 660 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -600 0 0 {name=RZ w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -630 0 1 {name=l29 lab=o1}
C {lab_pin.sym} 900 -570 0 1 {name=l30 lab=cz}
T {RZ 1 x 5.6 um, 1.5 kohm: about 1/gm of MPO, which moves CC's zero out of the right half-plane.} 940 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=CC model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 1 {name=l31 lab=cz}
C {lab_pin.sym} 900 -370 0 1 {name=l32 lab=out}
T {CC 36.46 um MIM, 2.0 pF: A1's loop crosses at 15 MHz (ss_cold) to 21 MHz (ff_hot) with 78 deg or
more, A2's at 23 to 29 MHz with 63 deg or more (stab bench, Cd 0 to 40 pF, schematic).} 940 -420 0 0 0.2 0.2 {}
C {capa.sym} 600 -200 0 0 {name=CWT m=1 value=10f}
C {lab_pin.sym} 600 -230 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 600 -170 0 1 {name=l34 lab=vss}
C {capa.sym} 700 -200 0 0 {name=CWO m=1 value=20f}
C {lab_pin.sym} 700 -230 0 1 {name=l35 lab=out}
C {lab_pin.sym} 700 -170 0 1 {name=l36 lab=vss}
C {capa.sym} 800 -200 0 0 {name=CWN m=1 value=10f}
C {lab_pin.sym} 800 -230 0 1 {name=l37 lab=inn}
C {lab_pin.sym} 800 -170 0 1 {name=l38 lab=vss}
T {CW*: estimated wire loads until the cell is drawn.} 600 -130 0 0 0.2 0.2 {}
