import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from labelled import write
dev = [
 ('pfet_lvt', 'MP1', dict(s='VDD', g='VGP', d='VGN', b='VDD'), (8, 2, 2), 'low-Vt mirror: the core needs Vsg + Vgs under 1.62 V at ss_cold'),
 ('pfet_lvt', 'MP2', dict(s='VDD', g='VGP', d='VGP', b='VDD'), (8, 2, 2), 'core mirror, diode side'),
 ('nfet', 'MN1', dict(d='VGN', g='VGN', s='VSS', b='VSS'), (4, 4, 1), 'unit NMOS 4/4, 0.5 uA, long L for the output mirrors'),
 ('nfet', 'MN2', dict(d='VGP', g='VGN', s='RS', b='VSS'), (16, 4, 4), 'four units, K = 4'),
 ('res', 'RS', dict(p='RS', m='VSS', b='VSS'), (0.35, 118), 'about 120 kOhm: 0.5 uA in the core at tt'),
 ('pfet', 'MPS1', dict(s='VDD', g='VSS', d='SA', b='VDD'), (0.42, 20), 'start-up pull-up, a stack of three for 0.2 uA static'),
 ('pfet', 'MPS2', dict(s='SA', g='VSS', d='SB', b='VDD'), (0.42, 20), 'start-up pull-up'),
 ('pfet', 'MPS3', dict(s='SB', g='VSS', d='SU', b='VDD'), (0.42, 20), 'start-up pull-up'),
 ('nfet', 'MNS2', dict(d='SU', g='VGN', s='VSS', b='VSS'), (4, 1, 1), 'strong against the stack: SU near 0 V once VGN is up'),
 ('nfet', 'MNS3', dict(d='VGP', g='SU', s='VGN', b='VSS'), (1, 1, 1), 'injects into VGP and VGN until the core conducts, then off'),
 ('pfet_lvt', 'MP3', dict(s='VDD', g='VGP', d='VCN', b='VDD'), (4, 2, 1), 'half a core branch for the cascode bias'),
 ('nfet', 'MNC', dict(d='VCN', g='VCN', s='VSS', b='VSS'), (0.5, 8, 1), 'low W/L diode: VCN about 0.75 V'),
 ('nfet', 'MNO1', dict(d='XO', g='VGN', s='VSS', b='VSS'), (40, 4, 10), 'ten units: IBO 5 uA'),
 ('nfet', 'MNO2', dict(d='IBO', g='VCN', s='XO', b='VSS'), (40, 1, 10), 'cascode: IBO flat within 0.1 % from 0.6 to 1.4 V'),
 ('nfet', 'MNB1', dict(d='XB', g='VGN', s='VSS', b='VSS'), (16, 4, 4), 'four units: IBB 2 uA'),
 ('nfet', 'MNB2', dict(d='IBB', g='VCN', s='XB', b='VSS'), (16, 1, 4), 'IBB cascode'),
 ('capa', 'CW1', dict(p='VGN', m='VSS'), '10f', 'wire-load estimate, VGN to the output mirrors'),
 ('capa', 'CW2', dict(p='IBO', m='VSS'), '20f', 'wire-load estimate, route to the OTA'),
 ('capa', 'CW3', dict(p='IBB', m='VSS'), '20f', 'wire-load estimate, route to ncbuf'),
 ('res', 'RL1', dict(p='VDD', m='LA', b='VSS'), (0.35, 600), 'ladder unit about 600 kOhm: 0.75 uA at 1.8 V'),
 ('res', 'RL2', dict(p='LA', m='VCMO', b='VSS'), (0.35, 600), 'ladder unit'),
 ('res', 'RL3', dict(p='VCMO', m='VCMI', b='VSS'), (0.35, 600), 'ladder unit'),
 ('res', 'RL4', dict(p='VCMI', m='VSS', b='VSS'), (0.35, 600), 'ladder unit'),
 ('mim', 'CI', dict(p='VCMI', m='VSS'), (30, 30, 6), 'decoupling, 6 x 1.8 pF'),
 ('mim', 'CO', dict(p='VCMO', m='VSS'), (30, 30, 6), 'decoupling, 6 x 1.8 pF'),
]
write(sys.argv[1],
      [('io', 'VDD'), ('io', 'VSS'), ('o', 'IBO'), ('o', 'IBB'), ('o', 'VCMI'), ('o', 'VCMO')], dev)
