#!/usr/bin/env python3
"""Types out cells/bias.sch, the channel's bias cell, from the device table in this file.

The table (each device with its size and the reason for it) is the design source of the bias;
cells/bias.sch is this script's output, committed beside it. Run: python3 cells/bias_sch.py cells/bias.sch
(tests/test_generated.py checks that the committed schematic is this script's output).
"""
import sys

Z1, Z2, WMIN = 0.34, 0.38, 0.15  # um: the kit's pre-layout source/drain extents


def asad(w_um, ng):
    """as/ad/ps/pd by the kit's own pre-layout formula (its model computes the same when as = 0)."""
    wf = max(w_um / ng, WMIN)
    if ng % 2 == 1:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        a_s = a_d = a
        p_s = p_d = p
    else:
        a_s = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
        a_d = wf * Z2 / 2 * ng
        p_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
        p_d = (wf + Z2) * ng
    return f"as={a_s:.4g}p ad={a_d:.4g}p ps={p_s:.4g}u pd={p_d:.4g}u"

lines = []
def T(txt, x, y, s=0.2):
    lines.append('T {%s} %d %d 0 0 %g %g {}' % (txt, x, y, s, s))
nl = [0]
def lab(x, y, net, flip):
    nl[0] += 1
    lines.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, 1 if flip else 0, nl[0], net))

def fmt(v):
    return ('%.6g' % v)

def mos(name, kind, x, y, w, l, ng, d, g, s, b):
    sym = 'sg13_lv_nmos' if kind == 'n' else 'sg13_lv_pmos'
    a = asad(w, ng)
    lines.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X\n'
                 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"\n%s}'
                 % (sym, x, y, name, fmt(l), fmt(w), ng, sym, a))
    if kind == 'n':
        lab(x+20, y-30, d, 1); lab(x-20, y, g, 0); lab(x+20, y+30, s, 1); lab(x+20, y, b, 1)
    else:
        lab(x+20, y-30, s, 1); lab(x-20, y, g, 0); lab(x+20, y+30, d, 1); lab(x+20, y, b, 1)

def res(name, x, y, w, l, p, m):
    lines.append('C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%se-6 l=%se-6 model=rppd body=vss spiceprefix=X b=0 m=1}'
                 % (x, y, name, fmt(w), fmt(l)))
    lab(x, y-30, p, 1); lab(x, y+30, m, 1)

def resh(name, x, y, w, l, p, m):
    lines.append('C {sg13g2_pr/rhigh.sym} %d %d 0 0 {name=%s w=%se-6 l=%se-6 model=rhigh body=vss spiceprefix=X b=0 m=1}'
                 % (x, y, name, fmt(w), fmt(l)))
    lab(x, y-30, p, 1); lab(x, y+30, m, 1)


def cmim(name, x, y, w, l, c0, c1):
    lines.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%se-6 l=%se-6 m=1 spiceprefix=X}'
                 % (x, y, name, fmt(w), fmt(l)))
    lab(x, y-30, c0, 1); lab(x, y+30, c1, 1)

def capa(name, x, y, val, p, m):
    lines.append('C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s}' % (x, y, name, val))
    lab(x, y-30, p, 1); lab(x, y+30, m, 1)

# ---------- bias cell: device table with the reasons for the sizes ----------
def rl(R, w):
    """rppd length (um) for resistance R (ohm) at width w (um), typical sheet."""
    return round((R - 70e-6/(w*1e-6)) * (w*1e-6 + 6e-9) / 260 * 1e6, 2)
def cw(C):
    """side (um) of a square cap_cmim of capacitance C (1.5 fF/um2)."""
    return round((C/1.5e-15)**0.5, 2)

pins = [('ipin','vin_rep')] + [('opin',n) for n in 'vref1 vref2 vlo vbn vbnc vbp vbpc vbps vbpcs vbns vbncs vbsf visat'.split()] + [('iopin','vdd'),('iopin','vss')]
for i,(t,n) in enumerate(pins):
    lines.append('C {%s.sym} -1700 %d 0 0 {name=p%d lab=%s}' % (t, -1100 + 30*i, i+1, n))

T('bias (typed out by cells/bias_sch.py from its device table): the readout channel\'s bias (A0, shaper amplifiers A1 A2, output follower), 76 uA at 1.2 V, 27 C.\n'
  'Two currents set everything: P, the constant-gm (beta-multiplier) core, Iref = 5 uA at 27 C, which keeps\n'
  'gm ~ 1/RCORE for the amplifiers (it spans 3.6 to 7.1 uA over the five corners), and C, a Vgs/R current that\n'
  'rises where P falls (slow process, high resistance, cold). P and C are handed out in unit fingers (2.5u/2u,\n'
  'about 1.25 uA each) on vgp (P) and vgc (C), and on vgn and vgcn for the NMOS side, whose copies are cascoded\n'
  'by vcn so they see the Vds of their reference. Each output is a diode replica of the device it drives at the\n'
  'same current density; a cascode bias is that replica on an rppd drop, the drop set by P plus C so it follows\n'
  'the saturation voltage of the mirror beneath. The A0 sink and the folding node take mostly C and stay flat.',
  -1700, -1500, 0.3)

cur = {}
def at(col):
    x = -1200 + 1500*col
    y = cur.get(col, -1100)
    cur[col] = y + 200
    return x, y
def note(x, y, txt):
    T(txt, x+70, y-45, 0.18)
def M(col, name, kind, w, l, ng, d, g, s, b, txt=''):
    x, y = at(col); mos(name, kind, x, y, w, l, ng, d, g, s, b)
    if txt: note(x, y, txt)
def R(col, name, w, Rv, p, m, txt=''):
    x, y = at(col); res(name, x, y, w, rl(Rv, w), p, m)
    if txt: note(x, y, txt)
def rlh(R, w):
    """rhigh length (um) for resistance R (ohm) at width w (um), typical sheet 1360 ohm/sq."""
    return round((R - 80e-6/(w*1e-6)) * (w*1e-6 - 0.04e-6) / 1360 * 1e6, 2)
def RH(col, name, w, Rv, p, m, txt=''):
    x, y = at(col); resh(name, x, y, w, rlh(Rv, w), p, m)
    if txt: note(x, y, txt)
def C(col, name, Cv, c0, c1, txt=''):
    x, y = at(col); s = cw(Cv); cmim(name, x, y, s, s, c0, c1)
    if txt: note(x, y, txt)
def W(col, name, val, p, txt=''):
    x, y = at(col); capa(name, x, y, val, p, 'vss')
    if txt: note(x, y, txt)
def G(col, txt):
    x, y = at(col); T(txt, x-40, y-40, 0.3)

U = 'unit fingers 2.5u/2u, %d x about 1.25 uA'
# ---------------- column 0: core and start-up ----------------
G(0, 'CONSTANT-GM CORE (P)')
M(0,'MPA','p',10,2,4,'vgp','vgp','vdd','vdd','MPA 10u/2u, 4 fingers of 2.5u: diode of the core mirror, 1.25 uA per finger, the P unit\nevery PMOS copy repeats; L = 2 um for matching, Vsg 0.5..0.6 V leaves headroom at 1.08 V.')
M(0,'MPB','p',10,2,4,'vcn','vgp','vdd','vdd','MPB: same as MPA, feeds MREF; PMOS output conductance is low here, so no cascode.')
M(0,'MRC','n',10,1,4,'vcn','vcn','vgn','vss','MRC 10u/1u diode on MREF: makes vcn = vgn + Vgs, the gate of every NMOS cascode, so\nNMOS copies sit at MREF\'s Vds (their output conductance would add 15..40 %).')
M(0,'MREF','n',10,2,4,'vgn','vgn','vss','vss','MREF 10u/2u, 4 fingers: the reference transistor, drain current = Iref (5 uA at 27 C).\n0.5 uA per square keeps it near weak inversion, where gm*RCORE stays near ln 8.')
M(0,'MKC','n',10,1,4,'vgp','vcn','nkd','vss','MKC: cascode of MK so that MK sees the same Vds as MREF.')
M(0,'MK','n',80,2,32,'nkd','vgn','ncs','vss','MK 80u/2u, 32 fingers = 8 x MREF: K = 8 puts about 70 mV across RCORE.')
R(0,'RCORE',1,15.6e3,'ncs','vss','RCORE 15.6 kohm, w 1u: Iref = 5.0 uA at 27 C; gm of every copy goes as 1/RCORE.')
G(0, 'START-UP')
su = ['vdd','su1','su2','su3','st']
for i in range(4):
    M(0,'MSU%d'%(i+1),'p',0.5,10,1,su[i+1],'vgn',su[i],'vdd',
      'MSU1..MSU4 0.5u/10u in series, gates on vgn: weak pull-up of st, fully on while vgn = 0,\n0.1..0.4 uA once the core runs.' if i == 0 else '')
M(0,'MSS','n',2,1,1,'st','vgn','vss','vss','MSS 2u/1u: pulls st to ground (below 20 mV) as soon as the core carries current.')
M(0,'MSI','n',1,1,1,'vgp','st','vss','vss','MSI 1u/1u: while st is high it pulls vgp down and turns the mirror on; off once\nrunning (under 15 nA of leakage at 85 C).')

# ---------------- column 1: C current ----------------
G(1, 'Vgs/R CURRENT (C)')
M(1,'MCB','p',2.5,2,1,'cb','vgp','vdd','vdd','MCB: one P unit biases MCT1.')
M(1,'MCT1','n',2,2,1,'cb','ca','vss','vss','MCT1 2u/2u at 1.25 uA: its Vgs (0.29 V at 27 C; 0.34 slow cold, 0.24 fast hot) is the\nvoltage the C current is made of; it rises at slow process and cold, where P falls.')
M(1,'MCT2','n',10,1,1,'vgc','cb','ca','vss','MCT2 10u/1u follower: closes the loop that holds Vgs(MCT1) across RCT.')
R(1,'RCT',0.5,66e3,'ca','vss','RCT 66 kohm: C = Vgs/RCT = 4.4 uA at 27 C, 4.1..4.7 uA over corners.')
C(1,'CCT',0.3e-12,'cb','vss','CCT 0.3 pF: dominant pole on cb keeps the two-transistor loop damped.')
M(1,'MCT3','p',10,2,4,'vgc','vgc','vdd','vdd','MCT3 10u/2u, 4 fingers: diode of the C line vgc, same finger as the P unit (1.1 uA each).')
M(1,'MCD','p',2.5,2,1,'vgcn','vgc','vdd','vdd','MCD, MCND: one C unit copied to an NMOS diode (vgcn) for the C currents that the\nPMOS cascode biases pull through their resistors.')
M(1,'MCND','n',2.5,2,1,'vgcn','vgcn','vss','vss')

# ---------------- column 2: vbn, vbnc (A0 sink and folding node) ----------------
G(2, 'VBN VBNC (A0)')
M(2,'MPN','p',5,2,2,'dn','vgp','vdd','vdd','MPN 2 P units + MCN 9 C units = 12.6 uA: with this mix the A0 sink stays within\n5 % of 1.05 mA at every corner (P alone would spread -30..+40 %).')
M(2,'MCN','p',22.5,2,9,'dn','vgc','vdd','vdd')
M(2,'MDN','n',4.8,1,1,'dn','dn','sdn','vss','MDN 4.8u/1u on RDN 11.9 kohm: the main sink (400u/1u on 143 ohm) scaled by 1/83, so the\n150 mV degeneration drop is copied; width set for 1.05 mA with the sink at 0.19 V Vds.')
R(2,'RDN',1,11.88e3,'sdn','vss')
RH(2,'RFN1',0.5,5e6,'dn','fn','RFN1, RFN2 2 x 5 Mohm rhigh and CFN 20 pF: 0.8 kHz low-pass. The 83x mirror copies the noise\nof the replica and its sources into A0, and the filter resistor adds its own: with 2 Mohm of rppd\nand 10 pF, vbn alone cost about 1100 e at tt. vbn settles within 1 % about 1 ms after power-up.')
RH(2,'RFN2',0.5,5e6,'fn','vbn')
C(2,'CFN',20e-12,'vbn','vss')
M(2,'MPNC','p',7.5,2,3,'vbncr','vgp','vdd','vdd','MPNC 3 P units (3.9 uA) and MCNC 3 C units (3.3 uA) into RDNC: vbnc is the level at which\nA0\'s booster holds the folding node, 0.15 V for the degeneration (C-like) plus the sink\'s\nsaturation margin (P-like, rising with temperature).')
M(2,'MCNC','p',7.5,2,3,'vbncr','vgc','vdd','vdd')
R(2,'RDNC',0.5,47.2e3,'vbncr','vss','RDNC 47.2 kohm: vbnc = 0.34 V at 27 C (about 0.31 slow cold, 0.37 fast hot), leaving\nthe sink 0.19 V and A0 output its NMOS cascode saturation above the folding node.')
RH(2,'RFNC1',0.5,5e6,'vbncr','fnc','RFNC1, RFNC2 2 x 5 Mohm rhigh and CFNC 10 pF: 1.6 kHz low-pass. The booster holds the\nfolding node at vbnc, and the node voltage noise reaches vcsa through the sink and M1 output\nconductance: unfiltered, RDNC and its current sources were the largest noise source of the\nchannel (tt: 2830 e with, 1750 e with an ideal vbnc).')
RH(2,'RFNC2',0.5,5e6,'fnc','vbnc')
C(2,'CFNC',10e-12,'vbnc','vss')

# ---------------- column 3: PMOS-gate biases ----------------
G(3, 'VBP VBPC VBPS VBPCS VISAT')
M(3,'MNP','n',12.5,2,5,'knp','vgn','vss','vss','MNP 5 P units (6.4 uA), cascoded by MNPK on vcn.')
M(3,'MNPK','n',12.5,1,5,'dp','vcn','knp','vss')
M(3,'MDP','p',10,2,1,'dp','dp','vdd','vdd','MDP 10u/2u, one finger: 1/8 of A0\'s load (80u/2u) and 1/2 of its replica (20u/2u).')
RH(3,'RFP',0.5,5e6,'dp','vbp','RFP 5 Mohm rhigh and CFP 10 pF to vdd: 3 kHz low-pass for the 8x copy; the cap to vdd\nkeeps the loads\' Vsg steady under supply noise.')
C(3,'CFP',10e-12,'vdd','vbp')
M(3,'MNPC','n',5,2,2,'vbpc','vgn','vss','vss','MNPC 2 P units into MDPC 4u/1u: the density of A0\'s PMOS cascode (50 uA in 80u/1u).')
M(3,'MDPC','p',4,1,1,'vbpc','vbpc','spc','vdd')
M(3,'MNPCC','n',5,2,2,'knpcc','vgcn','vss','vss','MNPCC 2 C units (cascode MNPCCK) pulled through RDPC only.')
M(3,'MNPCCK','n',5,1,2,'spc','vcn','knpcc','vss')
R(3,'RDPC',0.5,27e3,'vdd','spc','RDPC 27 kohm: the load\'s drain sits 0.16 V below vdd at 27 C, past the knee of its\n80u/2u load (at 0.12 V it carries only 87 % of its saturated current).')
M(3,'MNPS','n',10,2,4,'knps','vgn','vss','vss','MNPS 4 P units (5.2 uA), cascode MNPSK.')
M(3,'MNPSK','n',10,1,4,'vbps','vcn','knps','vss')
M(3,'MDPS','p',5,2,1,'vbps','vbps','vdd','vdd','MDPS 5u/2u: 1/4 of a shaper tail (20u/2u, 20 uA).')
M(3,'MNPCS','n',5,2,2,'vbpcs','vgn','vss','vss','MNPCS 2 P units into MDPCS 5u/1u: the density of the shaper cascodes (10 uA in 20u/1u).')
M(3,'MDPCS','p',5,1,1,'vbpcs','vbpcs','spcs','vdd')
M(3,'MNPCSC','n',5,2,2,'knpcsc','vgcn','vss','vss','MNPCSC 2 C units (cascode MNPCSCK) pulled through RDPCS only.')
M(3,'MNPCSCK','n',5,1,2,'spcs','vcn','knpcsc','vss')
R(3,'RDPCS',0.5,24.8e3,'vdd','spcs','RDPCS 24.8 kohm: the mirrors\' drains sit 0.13 V below vdd at 27 C (0.11..0.16 V).')
sat = ['visat'] + ['sp%d' % i for i in range(1, 8)] + ['vss']
for i in range(8):
    M(3,'MNSP%d'%(i+1),'n',2.5,2,1,sat[i],'vgn',sat[i+1],'vss',
      'MNSP1..MNSP8: 8 P unit fingers in series act as one 2.5u/16u device: 0.15 uA.' if i == 0 else '')
sat = ['visat'] + ['sc%d' % i for i in range(1, 4)] + ['vss']
for i in range(4):
    M(3,'MNSC%d'%(i+1),'n',2.5,2,1,sat[i],'vgcn',sat[i+1],'vss',
      'MNSC1..MNSC4: 4 C unit fingers in series: 0.28 uA; P plus C keeps visat within -11..+22 %.' if i == 0 else '')
M(3,'MDSAT','p',13,10,13,'visat','visat','vdd','vdd','MDSAT 13 fingers of 1u/10u fed 0.43 uA: 33 nA in each 1u/10u copy.')

# ---------------- column 4: NMOS-gate biases and vlo ----------------
G(4, 'VBNS VBNCS VBSF VLO')
M(4,'MPNS','p',10,2,4,'vbns','vgp','vdd','vdd','MPNS 4 P units (5.2 uA) into MDNS 5.3u/4u: width set for 20 uA in each 20u/4u sink\nat its 0.14 V drain (the 10u fingers of the sinks carry more per um than one narrow finger).')
M(4,'MDNS','n',5.3,4,1,'vbns','vbns','vss','vss')
M(4,'MPNCS','p',5,2,2,'vbncs','vgp','vdd','vdd','MPNCS 2 P units into MDNCS 2.5u/1u: the density of the shaper NMOS cascodes (10 uA in 10u).')
M(4,'MDNCS','n',2.5,1,1,'vbncs','vbncs','sncs','vss')
M(4,'MCNCS','p',5,2,2,'sncs','vgc','vdd','vdd','MCNCS 2 C units, through RDNCS only.')
R(4,'RDNCS',0.5,23.7e3,'sncs','vss','RDNCS 23.7 kohm: the sinks\' drains sit at 0.14 V at 27 C (0.125..0.16 V).')
M(4,'MPSF','p',5,2,2,'vbsf','vgp','vdd','vdd','MPSF 2 P units into MDSF 5.95u/4u: width set for 20 uA in the follower\'s 40u/4u sink.')
M(4,'MDSF','n',5.95,4,1,'vbsf','vbsf','vss','vss')
M(4,'MPLO','p',5,2,2,'vlo','vgp','vdd','vdd','MPLO 2 P units into MDLO 12.5u/1u, 2 fingers: the follower\'s density (0.2 uA/um).')
M(4,'MDLO','n',12.5,1,2,'vlo','vlo','slo','vss')
M(4,'MCLO','p',5,2,2,'slo','vgc','vdd','vdd','MCLO 2 C units, through RDLO only.')
R(4,'RDLO',0.5,25.8e3,'slo','vss','RDLO 25.8 kohm: 0.12 V; the follower, at 1 V Vds, needs 25 mV less Vgs than its\nreplica, so its output idles at 0.156 V (0.143..0.175 V).')

# ---------------- column 5: references ----------------
G(5, 'VREF1 VREF2')
R(5,'RF1',0.5,200e3,'vin_rep','vref1','RF1 200 kohm and CF1 5 pF: 0.16 MHz low-pass of vin_rep; gate load only, no DC current.')
C(5,'CF1',5e-12,'vref1','vss')
taps = ['vin_rep','vref2'] + ['d%d' % i for i in range(2, 8)] + ['vlo']
for i in range(8):
    R(5,'RD%d'%(i+1),0.5,600e3,taps[i],taps[i+1],
      'RD1..RD8: 8 equal 600 kohm segments, vref2 at the first tap: vref2 = vin_rep + (vlo - vin_rep)/8.\n4.8 Mohm keeps the current from vin_rep under 100 nA (93 nA at fast, hot).' if i == 0 else '')
C(5,'CF2',5e-12,'vref2','vss','CF2 5 pF: filters vref2 (2.6 us with the 525 kohm the divider shows at the tap); A2 gives\nvref2 a noise gain of 8, and with 1 pF the divider made 5 % of the channel noise power.')

# ---------------- column 6: wire loads ----------------
G(6, 'WIRE LOADS')
for i,(n,v) in enumerate([('vbn','30f'),('vbnc','20f'),('vbp','30f'),('vbpc','20f'),('vbps','20f'),('vbpcs','20f'),('vbns','20f'),
            ('vbncs','20f'),('vbsf','20f'),('visat','10f'),('vlo','10f'),('vref1','10f'),('vref2','10f')]):
    W(6,'CW'+n.upper(), v, n, 'CW*: estimated wire loads of the outputs until the cell is drawn.' if i == 0 else '')


hdr = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
open(sys.argv[1], 'w').write('\n'.join(hdr + lines) + '\n')
