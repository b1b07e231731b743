#!/usr/bin/env python3
"""Type out ptat_core.sch and bias_mirror.sch as xschem text

Usage: typeout_bias.py typeout_bias.json ptat_core.sch bias_mirror.sch
"""
import sys, json

PINS = {
    'pmos': {'d': (20, 30), 'g': (-20, 0), 's': (20, -30), 'b': (20, 0)},
    'nmos': {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)},
    'npn': {'c': (20, -30), 'b': (-20, 0), 'e': (20, 30), 's': (20, 0)},
    'res': {'p': (0, -30), 'm': (0, 30)},
    'cap': {'c0': (0, -30), 'c1': (0, 30)},
    'wire': {'p': (0, -30), 'm': (0, 30)},
}
SYM = {'pmos': 'sg13g2_pr/sg13_hv_pmos.sym', 'nmos': 'sg13g2_pr/sg13_hv_nmos.sym',
       'npn': 'sg13g2_pr/npn13G2.sym', 'res': 'sg13g2_pr/rppd.sym', 'cap': 'sg13g2_pr/cap_cmim.sym',
       'wire': 'devices/capa.sym'}


class Sheet:
    def __init__(self, cols=16, dx=280, dy=260):
        self.lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
                      'T {Typed out by typeout_bias.py from typeout_bias.json, edit those} -400 -200 0 0 0.4 0.4 {}']
        self.n = 0
        self.cols, self.dx, self.dy = cols, dx, dy
        self.labels = 0
        self.row = 0
        self.col = 0
        self.texts = []

    def section(self, title):
        # start a new row with a heading
        if self.col:
            self.row += 1
            self.col = 0
        x, y = 0, self.row * self.dy + 40
        self.lines.append('T {%s} %d %d 0 0 0.5 0.5 {}' % (title, x - 60, y - 120))

    def pos(self):
        x, y = self.col * self.dx, self.row * self.dy + 40
        self.col += 1
        if self.col >= self.cols:
            self.col = 0
            self.row += 1
        return x, y

    def port(self, net):
        x, y = -400, 40 * self.n
        self.n += 1
        self.lines.append('C {devices/iopin.sym} %d %d 0 0 {name=p%s lab=%s}' % (x, y, net, net))

    def lab(self, x, y, net):
        self.labels += 1
        self.lines.append('C {devices/lab_pin.sym} %d %d 0 0 {name=l%d sig_type=std_logic lab=%s}'
                          % (x, y, self.labels, net))

    def dev(self, kind, name, nets, note=None, **p):
        x, y = self.pos()
        if kind in ('pmos', 'nmos'):
            model = 'sg13_hv_' + kind
            attr = 'name=%s l=%s w=%s ng=%d m=%d model=%s spiceprefix=X' % (
                name, p['l'], p['w'], p.get('ng', 1), p.get('m', 1), model)
        elif kind == 'npn':
            attr = 'name=%s model=npn13G2 spiceprefix=X Nx=1' % name
        elif kind == 'res':
            attr = 'name=%s w=%s l=%s model=rppd body=vss spiceprefix=X b=0 m=1' % (name, p['w'], p['l'])
        elif kind == 'cap':
            attr = 'name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X' % (name, p['w'], p['l'])
        elif kind == 'wire':
            attr = 'name=%s m=1 value=%s' % (name, p['value'])
        self.lines.append('C {%s} %d %d 0 0 {%s}' % (SYM[kind], x, y, attr))
        for pin, net in nets.items():
            ox, oy = PINS[kind][pin]
            self.lab(x + ox, y + oy, net)
        if note:
            self.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x - 60, y + 50))

    def write(self, path):
        with open(path, 'w') as f:
            f.write('\n'.join(self.lines) + '\n')


def pm(s, name, d, g, src, note=None, b='vdd', **p):
    s.dev('pmos', name, {'d': d, 'g': g, 's': src, 'b': b}, note, **p)


def nm(s, name, d, g, src, note=None, b='vss', **p):
    s.dev('nmos', name, {'d': d, 'g': g, 's': src, 'b': b}, note, **p)


def wire_loads(s, loads):
    s.section('Estimated wire loads')
    for net, value in loads.items():
        s.dev('wire', 'CW%s' % net.upper(), {'p': net, 'm': 'vss'}, None, value=value)


def ptat(cfg, path):
    s = Sheet()
    for net in ['vdd', 'vss', 'en', 'enb', 'iptat']:
        s.port(net)
    c = cfg
    s.section('Delta-Vbe pair')
    units = c['units']
    for i in range(units):
        s.dev('npn', 'Q1_%d' % i, {'c': 'vb', 'b': 'vb', 'e': 'vss', 's': 'vss'},
              'unit side, diode: repeated units average the per-instance area draw' if i == 0 else None)
    for i in range(units * c['ratio']):
        s.dev('npn', 'Q2_%d' % i, {'c': 'c2', 'b': 'vb', 'e': 'e2', 's': 'vss'},
              'ratio side, for a common centroid with Q1' if i == 0 else None)
    for i in range(c['cascode_units']):
        s.dev('npn', 'Q3_%d' % i, {'c': 'c3', 'b': 'vb', 'e': 'vss', 's': 'vss'},
              'copy of one Q1 unit for the cascode bias, I_PTAT/8' if i == 0 else None)
    s.dev('res', 'R1', {'p': 'e2', 'm': 'vss'}, '6.19 kohm with heads', w=c['rw'], l=c['rl'])
    s.section('Collector cascodes')
    nm(s, 'MN1', 'ng', 'ng', 'vb', 'equal VGS holds c2 at vb', **c['ncas'])
    nm(s, 'MN2', 'ga', 'ng', 'c2', None, **c['ncas'])
    nm(s, 'MN3', 'gc', 'ng', 'c3', None, **c['ncas'])
    s.section('PMOS mirror and output')
    pm(s, 'MP1', 'p1', 'gab', 'vdd', 'low Vov for output headroom', **c['pm'])
    pm(s, 'MP2', 'p2', 'ga', 'vdd', None, **c['pm'])
    pm(s, 'MP3', 'p3', 'gab', 'vdd', None, **c['pm'])
    s.dev('cap', 'CC', {'c0': 'vdd', 'c1': 'ga'}, 'keeps the loop slow where R1 is bypassed', w=c['ccw'], l=c['ccw'])
    s.dev('res', 'RG', {'p': 'ga', 'm': 'gab'}, 'gate line, the loop is opened across it', w=c['rw'], l=c['rgl'])
    pm(s, 'MPC1', 'ng', 'gc', 'p1', None, **c['pc'])
    pm(s, 'MPC2', 'ga', 'gc', 'p2', None, **c['pc'])
    pm(s, 'MPC3', 'iptat', 'gc', 'p3', None, **c['pc'])
    pm(s, 'MPB', 'gc', 'gc', 'vdd', 'sets VSD of the mirror near 0.25 V, sized for I_PTAT/8', **c['pb'])
    s.section('Start-up')
    nm(s, 'MS1', 'ga', 'st', 'vss', 'pulls the mirror on', **c['s1'])
    nm(s, 'MS5', 'gc', 'st', 'vss', 'and its cascodes', **c['s1'])
    pm(s, 'MS2', 'st', 'ng', 'sx', 'source at gc, so it is off while the core runs', **c['s2'])
    nm(s, 'MS3', 'st', 'ng', 'vss', None, **c['s3'])
    pm(s, 'MS4', 'sx', 'enb', 'gc', None, **c['sw'])
    s.section('Power-down')
    pm(s, 'MD1', 'ga', 'en', 'vdd', None, **c['sw'])
    pm(s, 'MD2', 'gc', 'en', 'vdd', None, **c['sw'])
    nm(s, 'MD3', 'ng', 'enb', 'vss', None, **c['sw'])
    nm(s, 'MD4', 'vb', 'enb', 'vss', None, **c['sw'])
    nm(s, 'MD5', 'st', 'enb', 'vss', None, **c['sw'])
    for k, net in enumerate(c.get('pd_extra', [])):
        nm(s, 'MD%d' % (6 + k), net, 'enb', 'vss', None, **c['sw'])
    wire_loads(s, c['wire'])
    s.write(path)


def bias(cfg, path):
    c = cfg
    s = Sheet()
    ports = (['vdd', 'vss', 'en', 'enb'] + ['t%d' % i for i in range(6)] + ['t%db' % i for i in range(6)]
             + ['q%d' % i for i in range(3)] + ['q%db' % i for i in range(3)]
             + ['iptat', 'ib1', 'ib2', 'ib3', 'ibx1', 'ibx2', 'idc', 'vref'])
    for net in ports:
        s.port(net)
    unit = c['unit']
    dec = c['decade']

    s.section('Input and NMOS copies')
    nm(s, 'MNI', 'iptat', 'iptat', 'vss', 'input diode', m=c['nin'], **c['nunit'])
    nm(s, 'MNM', 'sm', 'iptat', 'vss', 'feeds the master', m=c['nin'], **c['nunit'])
    nm(s, 'MNL1', 'gm', 'gm', 'sm', 'level shift, brings VDS near the input', **c['nshift'])
    nm(s, 'MNB', 'gcb', 'iptat', 'vss', 'cascode bias current', **c['ncb'])
    pm(s, 'MPB', 'gcb', 'gcb', 'vdd', 'unit VSD near 0.25 V', **c['pb'])

    # A parallel group of MOS units (the decades of a bank, its single units, a trim bit, the
    # input diodes) is one kit device with m units: the kit draws delvto and factuo over
    # sqrt(m W L), so the group spreads as the mean of its units does, and only the 3 nm width
    # and length draws are shared. One instance per unit made this sheet 346 PMOS and cost
    # a tenth of every whole-IP transient. Resistor and npn13G2 units stay repeated
    # instances, because their draws do not scale with m.
    def bank(prefix, drain, count, gate='gm', note=None):
        # decades first, then single units
        if count // 10:
            pm(s, '%sD' % prefix, drain, gate, 'vdd', note, m=count // 10, **dec)
        if count % 10:
            pm(s, '%sU' % prefix, drain, gate, 'vdd', None if count // 10 else note, m=count % 10, **unit)

    s.section('Master, 110 units')
    bank('MM', 'xm', 110, note='ten-finger decades of the unit')
    pm(s, 'MMC', 'gm', 'gcb', 'xm', None, **c['casc'])

    s.section('Trim switches')
    for k in range(6):
        pm(s, 'MT%d' % k, 'g%d' % k, 't%db' % k, 'gm', None, **c['sw'])
        pm(s, 'MTU%d' % k, 'g%d' % k, 't%d' % k, 'vdd', None, **c['sw'])

    for arr, out in (('A', 'ib1'), ('B', 'ib2'), ('C', 'nq')):
        s.section('Trim DAC %s' % out)
        bank('M%s' % arr, 'x%s' % arr.lower(), 86, note='86 fixed units')
        for k in range(6):
            pm(s, 'M%sB%d' % (arr, k), 'x%s' % arr.lower(), 'g%d' % k, 'vdd', 'bit %d' % k,
               m=2 ** k, **unit)
        pm(s, 'M%sC' % arr, out, 'gcb', 'x%s' % arr.lower(), None, **c['casc'])

    s.section('Q mirror')
    nm(s, 'MNQ', 'nq', 'nq', 'vss', 'carries IB', m=c['nin'], **c['nunit'])
    nm(s, 'MNS', 'sq', 'nq', 'vss', 'IB/4 into the Q units', m=c['nq_out'], **c['nunit'])
    nm(s, 'MNL2', 'gq', 'gq', 'sq', None, **c['nshift_q'])
    cell = 0
    for k in range(3):
        for j in range(2 ** k):
            pm(s, 'MQ%d_%d' % (k, j), 'y%d' % cell, 'h%d' % k, 'vdd', ('Q bit %d' % k) if j == 0 else None, **c['qunit'])
            pm(s, 'MQC%d_%d' % (k, j), 'gq', 'gcb', 'y%d' % cell, None, **c['qcasc'])
            cell += 1
        pm(s, 'MH%d' % k, 'h%d' % k, 'q%db' % k, 'gq', None, **c['sw'])
        pm(s, 'MHU%d' % k, 'h%d' % k, 'q%d' % k, 'vdd', None, **c['sw'])
    pm(s, 'MQO', 'yo', 'gq', 'vdd', 'four units out, IB/Q', m=c['qout_units'], **c['qunit'])
    pm(s, 'MQOC', 'ib3', 'gcb', 'yo', None, **c['qout_casc'])

    for name, out, count, casc in (('X1', 'ibx1', 110, 'casc'), ('X2', 'ibx2', 110, 'casc'),
                                   ('DC', 'idc', 220, 'casc2'), ('V', 'vr', 110, 'casc')):
        s.section('Copy %s' % out)
        bank('M%s' % name, 'x%s' % name.lower(), count)
        pm(s, 'M%sC' % name, out if out != 'vr' else 'vref', 'gcb', 'x%s' % name.lower(), None, **c[casc])

    s.section('Reference voltage')
    rr = c['rref']
    for i in range(rr['n']):
        s.dev('res', 'RV%d' % i, {'p': 'vref' if i == 0 else 'r%d' % i, 'm': 'r%d' % (i + 1) if i < rr['n'] - 1 else 'nbe'},
              'units of the core resistor' if i == 0 else None, w=rr['w'], l=rr['l'])
    s.dev('npn', 'QV', {'c': 'nbe', 'b': 'nbe', 'e': 'vss', 's': 'vss'})
    s.dev('cap', 'CV', {'c0': 'vref', 'c1': 'vss'}, 'about 2 pF', w=c['cw'], l=c['cw'])

    s.section('Power-down')
    pm(s, 'MD1', 'gm', 'en', 'vdd', None, **c['sw'])
    pm(s, 'MD2', 'gq', 'en', 'vdd', None, **c['sw'])
    pm(s, 'MD3', 'gcb', 'en', 'vdd', None, **c['sw'])
    nm(s, 'MD4', 'iptat', 'enb', 'vss', None, **c['sw'])
    nm(s, 'MD5', 'nq', 'enb', 'vss', None, **c['sw'])
    wire_loads(s, c['wire'])
    s.write(path)


if __name__ == '__main__':
    cfg = json.load(open(sys.argv[1]))
    ptat(cfg['ptat'], sys.argv[2])
    bias(cfg['bias'], sys.argv[3])
