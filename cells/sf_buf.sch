v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sf_buf: NMOS source follower from the second shaper stage (v2) to the pad-side load (2 pF).
out = in - Vgs; the bias sets in (vlo) at a replica's Vgs plus 0.12 V above vss, and the second
stage holds v2 within about 55 mV of vlo, so out idles at 0.16..0.22 V over the five corners
(doc/dc-levels.md) and the sink keeps its weak-inversion saturation (Vds > 4 UT).
Gain is about 1/n (body effect, bulk at vss), near 0.8.} -400 -460 0 0 0.25 0.25 {}
C {ipin.sym} -380 -300 0 0 {name=p1 lab=in}
C {opin.sym} -380 -270 0 0 {name=p2 lab=out}
C {ipin.sym} -380 -240 0 0 {name=p3 lab=vbn}
C {iopin.sym} -380 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -380 -180 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MSF l=1u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22p ad=19p ps=124.4u pd=103.8u}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {MSF 100/1, 10 fingers: 0.2 uA/um keeps it in weak inversion, so Vgs stays near 0.3 V
at ss_cold and out above the sink's 0.1 V; L = 1 um for output resistance and matching.} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MSK l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 20 -10 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=vss}
T {MSK 40/4: 20 uA sink, 0.5 uA per square (weak inversion, saturated above about 0.1 V);
long L for output resistance and a quiet, well-matched current; 20 uA gives gm/2 pF near 40 MHz,
far above the 1 us shaping, and slews 2 pF at 10 V/us.} 60 -90 0 0 0.2 0.2 {}
C {capa.sym} 300 -170 0 0 {name=CWO m=1 value=20f}
C {lab_pin.sym} 300 -200 0 1 {name=l9 lab=out}
C {lab_pin.sym} 300 -140 0 1 {name=l10 lab=vss}
C {capa.sym} 420 -170 0 0 {name=CWI m=1 value=10f}
C {lab_pin.sym} 420 -200 0 1 {name=l11 lab=in}
C {lab_pin.sym} 420 -140 0 1 {name=l12 lab=vss}
T {CWO, CWI: estimated wire loads until the cell is drawn.} 300 -110 0 0 0.2 0.2 {}
