"""Writes a flat xschem schematic from a device list; pins connect through labels."""
import os
import sys

SYM = {
    'nfet': 'sky130_fd_pr/nfet_01v8.sym', 'nfet_lvt': 'sky130_fd_pr/nfet_01v8_lvt.sym',
    'pfet': 'sky130_fd_pr/pfet_01v8.sym', 'pfet_lvt': 'sky130_fd_pr/pfet_01v8_lvt.sym',
    'res': 'sky130_fd_pr/res_high_po.sym', 'mim': 'sky130_fd_pr/cap_mim_m3_1.sym',
    'capa': 'capa.sym',
}
PINS = {
    'n': {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)},
    'p': {'s': (20, -30), 'g': (-20, 0), 'd': (20, 30), 'b': (20, 0)},
    'res': {'p': (0, -30), 'm': (0, 30), 'b': (-20, 0)},
    'cap': {'p': (0, -30), 'm': (0, 30)},
}


def write(path, ports, devices, cols=6, notes=()):
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    y = -40 * len(ports)
    for i, (kind, name) in enumerate(ports):
        sym = {'i': 'ipin.sym', 'o': 'opin.sym', 'io': 'iopin.sym'}[kind]
        out.append('C {%s} -300 %d 0 0 {name=p%d lab=%s}' % (sym, y + 40 * i, i + 1, name))
    lab = 0
    for k, dev in enumerate(devices):
        kind, name, nets, params, note = dev
        x = (k % cols) * 420
        yy = (k // cols) * 300
        if kind in ('nfet', 'nfet_lvt', 'pfet', 'pfet_lvt'):
            W, L = params[:2]
            nf = params[2] if len(params) > 2 else 1
            model = {'nfet': 'nfet_01v8', 'nfet_lvt': 'nfet_01v8_lvt', 'pfet': 'pfet_01v8',
                     'pfet_lvt': 'pfet_01v8_lvt'}[kind]
            attrs = 'name=%s L=%g W=%g nf=%d mult=1 model=%s spiceprefix=X' % (name, L, W, nf, model)
            pins = PINS['n' if kind.startswith('n') else 'p']
        elif kind == 'res':
            W, L = params
            attrs = 'name=%s W=%g L=%g model=res_high_po spiceprefix=X mult=1' % (name, W, L)
            pins = PINS['res']
        elif kind == 'mim':
            W, L, mf = params
            attrs = 'name=%s model=cap_mim_m3_1 W=%g L=%g MF=%d spiceprefix=X' % (name, W, L, mf)
            pins = PINS['cap']
        elif kind == 'capa':
            attrs = 'name=%s m=1 value=%s' % (name, params)
            pins = PINS['cap']
        out.append('C {%s} %d %d 0 0 {%s}' % (SYM[kind], x, yy, attrs))
        for pin, (dx, dy) in pins.items():
            lab += 1
            flip = 1 if dx < 0 else 0
            out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x + dx, yy + dy, flip, lab, nets[pin]))
        if note:
            out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 50, yy + 45))
    for i, text in enumerate(notes):
        out.append('T {%s} -300 %d 0 0 0.25 0.25 {}' % (text, y - 80 - 30 * i))
    out.append('T {written by %s; edit the script, not this file} -300 %d 0 0 0.3 0.3 {}' % (os.path.relpath(sys.argv[0]), y - 200))
    open(path, 'w').write('\n'.join(out) + '\n')
