import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devicelist import write

P = dict(ws=14, wi=22.2, wtn=2, wtp=4, win_n=1, win_p=2, wvss=1, wtop=1, wrst=1)


def build(p=P, path=None):
    ports = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'INP'), ('ipin', 'INN'), ('ipin', 'VREF'),
             ('ipin', 'VCMI'), ('ipin', 'VCMO'), ('iopin', 'SUMP'), ('iopin', 'SUMN'),
             ('iopin', 'OUTP'), ('iopin', 'OUTN'), ('ipin', 'P1'), ('ipin', 'P1D'), ('ipin', 'P1DB'),
             ('ipin', 'P2'), ('ipin', 'DP'), ('ipin', 'DPB'), ('ipin', 'DN'), ('ipin', 'DNB'),
             ('ipin', 'RST'), ('ipin', 'RSTB')]

    def tg(name, a, b, c, cb, wn, wp, why):
        return [dict(name=name + 'N', model='nfet_01v8_lvt', W=wn, L=0.15, pins=(a, c, b, 'VSS'), why=why),
                dict(name=name + 'P', model='pfet_01v8_lvt', W=wp, L=0.35, pins=(b, cb, a, 'VDD'), why=why)]

    def nsw(name, a, b, c, w, why, model='nfet_01v8'):
        return [dict(name=name, model=model, W=w, L=0.15, pins=(a, c, b, 'VSS'), why=why)]

    dev = [
        dict(name='CSP', model='cap_mim_m3_1', W=p['ws'], L=p['ws'], pins=('TP', 'BP'),
             why='Cs 0.4 pF, top plate on the summing side'),
        dict(name='CSN', model='cap_mim_m3_1', W=p['ws'], L=p['ws'], pins=('TN', 'BN'),
             why='Cs 0.4 pF'),
        dict(name='CIP', model='cap_mim_m3_1', W=p['wi'], L=p['wi'], pins=('SUMN', 'OUTP'),
             why='Ci 1.0 pF, top plate on the summing node'),
        dict(name='CIN', model='cap_mim_m3_1', W=p['wi'], L=p['wi'], pins=('SUMP', 'OUTN'),
             why='Ci 1.0 pF'),
    ]
    # bottom plates
    dev += tg('MIP', 'BP', 'INP', 'P1D', 'P1DB', p['win_n'], p['win_p'], 'input tg, 0.1 to 0.7 V')
    dev += tg('MIN', 'BN', 'INN', 'P1D', 'P1DB', p['win_n'], p['win_p'], 'input tg, 0.1 to 0.7 V')
    dev += tg('MRP', 'BP', 'VREF', 'DP', 'DPB', p['wtn'], p['wtp'], 'low-Vt tg on VREF, Ron below 5 kOhm at ss_cold')
    dev += tg('MRN', 'BN', 'VREF', 'DN', 'DNB', p['wtn'], p['wtp'], 'low-Vt tg on VREF')
    dev += nsw('MGP', 'BP', 'VSS', 'DN', p['wvss'], 'nmos to ground is enough')
    dev += nsw('MGN', 'BN', 'VSS', 'DP', p['wvss'], 'nmos to ground is enough')
    # top plates
    dev += nsw('MCP', 'TP', 'VCMI', 'P1', p['wtop'], 'nmos, VCMI stays near 0.45 V')
    dev += nsw('MCN', 'TN', 'VCMI', 'P1', p['wtop'], 'nmos, VCMI stays near 0.45 V')
    dev += nsw('MTP', 'TP', 'SUMN', 'P2', p['wtop'], 'nmos, the summing node stays near VCMI')
    dev += nsw('MTN', 'TN', 'SUMP', 'P2', p['wtop'], 'nmos, the summing node stays near VCMI')
    # conversion reset
    dev += nsw('MZSP', 'SUMP', 'VCMI', 'RST', p['wrst'], 'reset of the summing node to VCMI')
    dev += nsw('MZSN', 'SUMN', 'VCMI', 'RST', p['wrst'], 'reset of the summing node to VCMI')
    dev += tg('MZOP', 'OUTP', 'VCMO', 'RST', 'RSTB', p['wtn'], p['wtp'], 'low-Vt tg, output plate to VCMO')
    dev += tg('MZON', 'OUTN', 'VCMO', 'RST', 'RSTB', p['wtn'], p['wtp'], 'low-Vt tg, output plate to VCMO')
    # wire loads
    for net, val in (('SUMP', '5f'), ('SUMN', '5f'), ('TP', '5f'), ('TN', '5f'), ('BP', '10f'), ('BN', '10f'),
                     ('OUTP', '10f'), ('OUTN', '10f')):
        dev.append(dict(name='CW' + net, model='capa', value=val, pins=(net, 'VSS'), why='wire-load estimate'))
    write(path, ports, dev)


if __name__ == '__main__':
    build(path=sys.argv[1])
