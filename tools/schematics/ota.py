import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devicelist import write

P = dict(wp=4, lp=1, wn=1, ln=2, win=8, lin=0.5, wcn=2, lcn=0.5, wcp=4, lcp=0.5,
         ntail=8, ntop=3, nsink=7, nb=5,
         wcnb=0.42, lcnb=8, wcpb=1, lcpb=4,
         cc=5.0, cr=3.5, wsn=0.42, wsp=0.42)


def build(p=P, path=None):
    ports = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'INP'), ('ipin', 'INN'),
             ('opin', 'OUTP'), ('opin', 'OUTN'), ('ipin', 'VCMO'), ('iopin', 'IB'),
             ('ipin', 'P1'), ('ipin', 'P1B'), ('ipin', 'P2'), ('ipin', 'P2B')]
    pm = lambda name, d, g, s, n, why: dict(name=name, model='pfet_01v8', W=p['wp'], L=p['lp'], mult=n,
                                             pins=(d, g, s, 'VDD'), why=why)
    nm = lambda name, d, g, s, n, why: dict(name=name, model='nfet_01v8', W=p['wn'], L=p['ln'], mult=n,
                                             pins=(d, g, s, 'VSS'), why=why)
    dev = [
        pm('MB', 'IB', 'IB', 'VDD', p['nb'], 'diode for the 5 uA reference, 1 uA a unit, long L for matching'),
        pm('MT', 'TAIL', 'IB', 'VDD', p['ntail'], 'tail 8 uA'),
        pm('MTP', 'PCA', 'IB', 'VDD', p['ntop'], 'output branch source 3 uA'),
        pm('MTN', 'PCB', 'IB', 'VDD', p['ntop'], 'output branch source 3 uA'),
        dict(name='MPCN', model='pfet_01v8', W=p['wcp'], L=p['lcp'], pins=('OUTN', 'VCP', 'PCA', 'VDD'),
             why='pmos cascode, wide for a small saturation voltage'),
        dict(name='MPCP', model='pfet_01v8', W=p['wcp'], L=p['lcp'], pins=('OUTP', 'VCP', 'PCB', 'VDD'),
             why='pmos cascode, wide for a small saturation voltage'),
        dict(name='M1', model='pfet_01v8_lvt', W=p['win'], L=p['lin'], pins=('FA', 'INP', 'TAIL', 'TAIL'),
             why='input pair, low-Vt and weak inversion for gm and headroom at 0.45 V input'),
        dict(name='M2', model='pfet_01v8_lvt', W=p['win'], L=p['lin'], pins=('FB', 'INN', 'TAIL', 'TAIL'),
             why='input pair, body tied to source'),
        nm('MSA', 'FA', 'CMFB', 'VSS', p['nsink'], 'sink 7 uA, gate driven by the cmfb'),
        nm('MSB', 'FB', 'CMFB', 'VSS', p['nsink'], 'sink 7 uA, gate driven by the cmfb'),
        dict(name='MNCN', model='nfet_01v8', W=p['wcn'], L=p['lcn'], pins=('OUTN', 'VCN', 'FA', 'VSS'),
             why='nmos cascode'),
        dict(name='MNCP', model='nfet_01v8', W=p['wcn'], L=p['lcn'], pins=('OUTP', 'VCN', 'FB', 'VSS'),
             why='nmos cascode'),
        # bias
        pm('MBN', 'BN', 'IB', 'VDD', 1, '1 uA into the sink reference'),
        nm('MNB', 'BN', 'BN', 'VSS', 1, 'sink reference diode, also the cmfb reference'),
        pm('MBC', 'VCN', 'IB', 'VDD', 1, '1 uA into the nmos cascode bias'),
        dict(name='MNCB', model='nfet_01v8', W=p['wcnb'], L=p['lcnb'], pins=('VCN', 'VCN', 'VSS', 'VSS'),
             why='narrow long diode sets VCN a saturation voltage above the sink gate'),
        nm('MNP', 'VCP', 'BN', 'VSS', 1, '1 uA out of the pmos cascode bias'),
        dict(name='MPCB', model='pfet_01v8', W=p['wcpb'], L=p['lcpb'], pins=('VCP', 'VCP', 'VDD', 'VDD'),
             why='narrow long diode for VCP'),
        # cmfb
        dict(name='CCP', model='cap_mim_m3_1', W=p['cc'], L=p['cc'], pins=('OUTP', 'CMFB'), why='cmfb sense'),
        dict(name='CCN', model='cap_mim_m3_1', W=p['cc'], L=p['cc'], pins=('OUTN', 'CMFB'), why='cmfb sense'),
        dict(name='CRP', model='cap_mim_m3_1', W=p['cr'], L=p['cr'], pins=('RTP', 'RBP'),
             why='switched cmfb capacitor'),
        dict(name='CRN', model='cap_mim_m3_1', W=p['cr'], L=p['cr'], pins=('RTN', 'RBN'),
             why='switched cmfb capacitor'),
    ]

    def tg(name, a, b, c, cb, why):
        return [dict(name=name + 'N', model='nfet_01v8_lvt', W=p['wsn'], L=0.15, pins=(a, c, b, 'VSS'), why=why),
                dict(name=name + 'P', model='pfet_01v8_lvt', W=p['wsp'], L=0.35, pins=(b, cb, a, 'VDD'), why=why)]
    # refresh on p1, share on p2
    dev += tg('MRTP', 'RTP', 'VCMO', 'P1', 'P1B', 'minimum low-Vt tg, the node is near 0.9 V')
    dev += tg('MRTN', 'RTN', 'VCMO', 'P1', 'P1B', 'minimum low-Vt tg')
    dev += tg('MRBP', 'RBP', 'BN', 'P1', 'P1B', 'minimum low-Vt tg')
    dev += tg('MRBN', 'RBN', 'BN', 'P1', 'P1B', 'minimum low-Vt tg')
    dev += tg('MSTP', 'RTP', 'OUTP', 'P2', 'P2B', 'minimum low-Vt tg on the output')
    dev += tg('MSTN', 'RTN', 'OUTN', 'P2', 'P2B', 'minimum low-Vt tg on the output')
    dev += tg('MSBP', 'RBP', 'CMFB', 'P2', 'P2B', 'minimum low-Vt tg')
    dev += tg('MSBN', 'RBN', 'CMFB', 'P2', 'P2B', 'minimum low-Vt tg')
    dev += [dict(name='CWFA', model='capa', value='5f', pins=('FA', 'VSS'), why='wire-load estimate'),
            dict(name='CWFB', model='capa', value='5f', pins=('FB', 'VSS'), why='wire-load estimate'),
            dict(name='CWOP', model='capa', value='10f', pins=('OUTP', 'VSS'), why='wire-load estimate'),
            dict(name='CWON', model='capa', value='10f', pins=('OUTN', 'VSS'), why='wire-load estimate'),
            dict(name='CWCM', model='capa', value='5f', pins=('CMFB', 'VSS'), why='wire-load estimate')]
    write(path, ports, dev)


if __name__ == '__main__':
    build(path=sys.argv[1])
