"""Writes a flat xschem schematic from a device list; pins connect through labels."""
import os
import sys

PINS = {
    'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pmos': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'cap': {'c0': (0, -30), 'c1': (0, 30)},
    'capa': {'p': (0, -30), 'm': (0, 30)},
}
SYM = {
    'nfet_01v8': ('sky130_fd_pr/nfet_01v8.sym', 'nmos'),
    'nfet_01v8_lvt': ('sky130_fd_pr/nfet_01v8_lvt.sym', 'nmos'),
    'pfet_01v8': ('sky130_fd_pr/pfet_01v8.sym', 'pmos'),
    'pfet_01v8_lvt': ('sky130_fd_pr/pfet_01v8_lvt.sym', 'pmos'),
    'cap_mim_m3_1': ('sky130_fd_pr/cap_mim_m3_1.sym', 'cap'),
    'capa': ('capa.sym', 'capa'),
}


def write(path, ports, devices, notes=()):
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    y = -100
    for i, (kind, name) in enumerate(ports):
        out.append('C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}' % (kind, y, i + 1, name))
        y += 40
    label = 0
    for i, d in enumerate(devices):
        x0 = (i % 6) * 360
        y0 = (i // 6) * 260 + 200
        sym, cls = SYM[d['model']]
        if cls in ('nmos', 'pmos'):
            props = 'name=%s L=%s W=%s nf=%s mult=%s model=%s spiceprefix=X' % (
                d['name'], d['L'], d['W'], d.get('nf', 1), d.get('mult', 1), d['model'])
            nets = dict(zip('DGSB', d['pins']))
        elif cls == 'cap':
            props = 'name=%s model=cap_mim_m3_1 W=%s L=%s MF=%s spiceprefix=X' % (
                d['name'], d['W'], d['L'], d.get('mult', 1))
            nets = dict(zip(('c0', 'c1'), d['pins']))
        else:
            props = 'name=%s m=1 value=%s' % (d['name'], d['value'])
            nets = dict(zip(('p', 'm'), d['pins']))
        out.append('C {%s} %d %d 0 0 {%s}' % (sym, x0, y0, props))
        for pin, net in nets.items():
            dx, dy = PINS[cls][pin]
            label += 1
            out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (
                x0 + dx, y0 + dy, 1 if dx < 0 else 0, label, net))
        if d.get('why'):
            out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (d['why'], x0 - 40, y0 + 60))
    for text, x, y in notes:
        out.append('T {%s} %d %d 0 0 0.3 0.3 {}' % (text, x, y))
    out.append('T {written by %s; edit the script, not this file} -400 -200 0 0 0.3 0.3 {}' % os.path.relpath(sys.argv[0]))
    open(path, 'w').write('\n'.join(out) + '\n')
