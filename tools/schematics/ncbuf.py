import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from labelled import write
P = dict(rz=80, cc=13, sink=13, wo=13, tail=4)

dev = [
 ('pfet_lvt', 'MPB', dict(s='VDD', g='IB', d='IB', b='VDD'), (8, 2, 4), 'takes IB (2 uA), four unit fingers'),
 ('pfet_lvt', 'MPN', dict(s='VDD', g='IB', d='VBN', b='VDD'), (2, 2, 1), 'one finger: 0.5 uA for the NMOS bias'),
 ('nfet', 'MNB', dict(d='VBN', g='VBN', s='VSS', b='VSS'), (2, 4, 2), 'NMOS bias diode, unit 1/4 fingers, long L for mirror accuracy'),
 ('capa', 'CWB', dict(p='VBN', m='VSS'), '10f', 'wire-load estimate, VBN to both buffers'),
]
for side, inp, out in (('P', 'INP', 'OUTP'), ('N', 'INN', 'OUTN')):
    t, x, d, z = 'T' + side, 'X' + side, 'D' + side, 'Z' + side
    dev += [
     ('nfet', 'MT' + side, dict(d=t, g='VBN', s='VSS', b='VSS'), (P['tail'], 4, P['tail']), 'tail 1 uA, weak inversion so it holds with 0.1 V at 0.6 V input'),
     ('nfet_lvt', 'MI' + side + '1', dict(d=d, g=out, s=t, b='VSS'), (8, 1, 2), 'low-Vt pair in weak inversion: 0.6 to 1.2 V input at 1.62 V'),
     ('nfet_lvt', 'MI' + side + '2', dict(d=x, g=inp, s=t, b='VSS'), (8, 1, 2), 'non-inverting input'),
     ('pfet_lvt', 'ML' + side + '1', dict(s='VDD', g=d, d=d, b='VDD'), (2, 1, 1), 'low-Vt load keeps the pair drains high enough'),
     ('pfet_lvt', 'ML' + side + '2', dict(s='VDD', g=d, d=x, b='VDD'), (2, 1, 1), 'mirror load'),
     ('pfet_lvt', 'MO' + side, dict(s='VDD', g=x, d=out, b='VDD'), (P['wo'], 1, 1), '6.5 times the load: no systematic offset'),
     ('nfet', 'MS' + side, dict(d=out, g='VBN', s='VSS', b='VSS'), (P['sink'], 4, P['sink']), 'sink 3.25 uA sets the falling slew into 1 pF'),
     ('res', 'RZ' + side, dict(p=x, m=z, b='VSS'), (0.35, P['rz']), 'about 80 kOhm: zero near the output pole at 1 pF'),
     ('mim', 'CC' + side, dict(p=z, m=out), (P['cc'], P['cc'], 1), 'Miller capacitor, about 0.36 pF'),
     ('capa', 'CWX' + side, dict(p=x, m='VSS'), '5f', 'wire-load estimate, first-stage output'),
     ('capa', 'CWO' + side, dict(p=out, m='VSS'), '20f', 'wire-load estimate, output to the capture switch'),
    ]
write(sys.argv[1],
      [('io', 'VDD'), ('io', 'VSS'), ('i', 'INP'), ('i', 'INN'), ('o', 'OUTP'), ('o', 'OUTN'), ('io', 'IB')], dev, cols=6)
