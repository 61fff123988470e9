"""Writes flat xschem schematics whose devices connect through pin labels.

Each schematic it writes names its script in a text line.
"""
import os
import sys

PINS = {
 'nfet': {'D':(20,-30),'G':(-20,0),'S':(20,30),'B':(20,0)},
 'pfet': {'S':(20,-30),'G':(-20,0),'D':(20,30),'B':(20,0)},
 'cap':  {'c0':(0,-30),'c1':(0,30)},
 'capa': {'p':(0,-30),'m':(0,30)},
}
SYM = {'nlvt':('sky130_fd_pr/nfet_01v8_lvt.sym','nfet','nfet_01v8_lvt'),
       'plvt':('sky130_fd_pr/pfet_01v8_lvt.sym','pfet','pfet_01v8_lvt'),
       'n':('sky130_fd_pr/nfet_01v8.sym','nfet','nfet_01v8'),
       'p':('sky130_fd_pr/pfet_01v8.sym','pfet','pfet_01v8'),
       'mim':('sky130_fd_pr/cap_mim_m3_1.sym','cap','cap_mim_m3_1'),
       'capa':('capa.sym','capa',None)}
class Sch:
    def __init__(s):
        s.lines=['v {xschem version=3.4.5 file_version=1.2}','G {}','K {}','V {}','S {}','E {}']
        s.n=0; s.x=0; s.y=0; s.col=0; s.names=set()
    def port(s,kind,name):
        s.n+=1
        s.lines.append(f'C {{{kind}.sym}} -600 {-2000+40*s.n} 0 0 {{name=p{s.n} lab={name}}}')
    def text(s,t,x,y):
        s.lines.append(f'T {{{t}}} {x} {y} 0 0 0.2 0.2 {{}}')
    def place(s):
        x=s.col*260; y=s.y
        s.col+=1
        if s.col==6: s.col=0; s.y+=160
        return x,y
    def dev(s,kind,name,conns,why,**par):
        sym,pk,model=SYM[kind]
        assert name not in s.names, name; s.names.add(name)
        x,y=s.place()
        if kind in ('nlvt','plvt','n','p'):
            attrs=f"name={name} L={par['L']} W={par['W']} nf=1 mult=1 model={model} spiceprefix=X"
        elif kind=='mim':
            attrs=f"name={name} model=cap_mim_m3_1 W={par['W']} L={par['L']} MF=1 spiceprefix=X"
        else:
            attrs=f"name={name} m=1 value={par['value']} footprint=1206 device=\"ceramic capacitor\""
        s.lines.append(f'C {{{sym}}} {x} {y} 0 0 {{{attrs}}}')
        for pin,net in conns.items():
            px,py=PINS[pk][pin]
            s.n+=1
            s.lines.append(f'C {{lab_pin.sym}} {x+px} {y+py} 0 0 {{name=l{s.n} lab={net}}}')
        s.text(why,x+30,y+40)
    def tg(s,name,a,b,c,cb,why,wn=1,wp=2):
        s.dev('nlvt',name+'N',{'D':a,'G':c,'S':b,'B':'VSS'},why,W=wn,L=0.15)
        s.dev('plvt',name+'P',{'S':a,'G':cb,'D':b,'B':'VDD'},'pair of '+name+'N',W=wp,L=0.35)
    def nsw(s,name,a,b,c,why,w=1):
        s.dev('nlvt',name,{'D':a,'G':c,'S':b,'B':'VSS'},why,W=w,L=0.15)
    def write(s,path):
        s.lines.append(f'T {{written by {os.path.relpath(sys.argv[0])}; edit the script, not this file}} -600 -2100 0 0 0.3 0.3 {{}}')
        open(path,'w').write('\n'.join(s.lines)+'\n')
