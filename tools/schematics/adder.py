"""Adder cell: passive adder with two noise-coupling capacitors a half.

Run as: python3 tools/schematics/adder.py cells/adder.sch
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from adderrows import Sch
s=Sch()
for k,n in [('iopin','VDD'),('iopin','VSS'),('ipin','INP'),('ipin','INN'),('ipin','OUTP'),('ipin','OUTN'),
            ('ipin','VREF'),('ipin','VCMI'),('ipin','VCMO'),('iopin','GP'),('iopin','GN'),('ipin','BUFP'),('ipin','BUFN'),
            ('ipin','PA'),('ipin','PAB'),('ipin','P2'),('ipin','P2B'),('ipin','CV1'),('ipin','CV1B'),('ipin','CV0'),('ipin','CV0B'),
            ('ipin','RST'),('ipin','RSTB'),('ipin','SA'),('ipin','SAB'),('ipin','CA'),('ipin','CAB'),('ipin','ZA'),('ipin','ZAB'),
            ('ipin','SB'),('ipin','SBB'),('ipin','CB'),('ipin','CBB'),('ipin','ZB'),('ipin','ZBB')]:
    s.port(k,n)
for h,o in (('P','N'),('N','P')):
    inp='INP' if h=='P' else 'INN'
    out='OUTP' if h=='P' else 'OUTN'
    # dac levels: v = 1 takes the P plate to VSS and the N plate to VREF
    sub1,sub0=('VSS','VREF') if h=='P' else ('VREF','VSS')
    n,u,x,v,g=f'N{h}',f'U{h}',f'X{h}',f'V{h}',f'G{h}'
    s.dev('mim',f'CU{h}',{'c0':n,'c1':u},'direct branch, sets the weight of u (4.8 x 4.8 um, 50 fF)',W=4.8,L=4.8)
    s.dev('mim',f'CX{h}',{'c0':n,'c1':x},'integrator branch, b = Ci/Cs = 2.5 times CU (124 fF)',W=7.7,L=7.7)
    s.dev('mim',f'CV{h}',{'c0':n,'c1':v},'dac branch equal to CU, so v[n-1] enters at the weight of u',W=4.8,L=4.8)
    s.dev('mim',f'CL{h}',{'c0':n,'c1':'VSS'},'ballast, brings the attenuation to about 0.1 to bound the swing at G',W=11,L=11)
    s.tg(f'SU{h}',inp,u,'PA','PAB','input sample, node 0.1 to 0.7 V')
    s.nsw(f'RU{h}',u,'VCMI','P2','plate reset to VCMI, node below 0.5 V')
    s.tg(f'SX{h}',out,x,'PA','PAB','OTA output, 0.6 to 1.2 V, low-Vt')
    s.tg(f'RX{h}',x,'VCMO','P2','P2B','plate reset to VCMO, mid-supply')
    s.nsw(f'D1{h}' if sub1=='VSS' else f'D0{h}', v,'VSS','CV1' if sub1=='VSS' else 'CV0','dac plate to VSS')
    if sub1=='VREF': s.tg(f'D1{h}',v,'VREF','CV1','CV1B','dac plate to VREF, 0.8 V needs low-Vt')
    else: s.tg(f'D0{h}',v,'VREF','CV0','CV0B','dac plate to VREF, 0.8 V needs low-Vt')
    s.nsw(f'RV{h}',v,'VCMI','P2','dac plate reset')
    s.tg(f'RN{h}',n,'VCMO','P2','P2B','adder node reset to VCMO')
    s.tg(f'RG{h}',g,'VCMO','RST','RSTB','gate cleared at conversion reset only',wn=1,wp=2)
    s.dev('capa',f'CWN{h}',{'p':n,'m':'VSS'},'wire-load estimate, adder node',value='8f')
    s.dev('capa',f'CWG{h}',{'p':g,'m':'VSS'},'wire-load estimate, comparator and buffer inputs',value='10f')
    for c in ('A','B'):
        k,t=f'K{c}{h}',f'T{c}{h}'
        buf='BUFP' if h=='P' else 'BUFN'
        s.dev('mim',f'C{c}{h}',{'c0':t,'c1':k},f'noise-coupling capacitor {c}, 1 pF against about 30 fF at the gate',W=22.2,L=22.2)
        s.tg(f'S{c}K{h}',k,n,f'S{c}',f'S{c}B','series connection, bottom plate to the adder node',wn=2,wp=4)
        s.tg(f'S{c}T{h}',t,g,f'S{c}',f'S{c}B','series connection, top plate to the gate',wn=1,wp=2)
        s.tg(f'C{c}T{h}',t,buf,f'C{c}',f'C{c}B','capture from the buffer',wn=2,wp=4)
        s.tg(f'Z{c}K{h}',k,'VCMO',f'Z{c}',f'Z{c}B','clear bottom plate',wn=1,wp=2)
        s.tg(f'Z{c}T{h}',t,'VCMO',f'Z{c}',f'Z{c}B','clear top plate',wn=1,wp=2)
        s.dev('capa',f'CWK{c}{h}',{'p':k,'m':'VSS'},'wire-load estimate, bottom plate',value='5f')
for c in ('A','B'):
    s.tg(f'J{c}',f'K{c}P',f'K{c}N',f'C{c}',f'C{c}B','joins both bottom plates while capturing, so only the difference is stored',wn=2,wp=4)
s.write(sys.argv[1])
