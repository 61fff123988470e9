import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from labelled import write
write(sys.argv[1],
      [('io', 'A'), ('io', 'B'), ('i', 'C'), ('i', 'CB'), ('io', 'VDD'), ('io', 'VSS')],
      [('nfet_lvt', 'MN', dict(d='A', g='C', s='B', b='VSS'), (4, 0.15),
        'low-Vt at minimum L, 4 um: 3.4 kOhm worst (0.85 V) at ss_cold'),
       ('pfet_lvt', 'MP', dict(s='A', g='CB', d='B', b='VDD'), (8, 0.35),
        'low-Vt at its least L, twice the NMOS width for the upper range')])
