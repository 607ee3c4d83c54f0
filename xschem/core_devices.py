"""Device table of xosc_core and xosc_mirror for core_sheets.py."""

def junction(w, ng):
    # kit layout geometry (sg13g2_moslv_mod.lib), z1 = 0.34u, z2 = 0.38u
    z1, z2 = 0.34, 0.38
    wf = w / ng
    if ng % 2:
        a = wf * (z1 + (ng - 1) / 2 * z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return dict(as_=a, ad=a, ps=p, pd=p)
    return dict(as_=wf * (2 * z1 + max(0, (ng - 2) / 2) * z2), ad=wf * z2 / 2 * ng,
                ps=2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2),
                pd=(wf + z2) * ng)

P = dict(
    w1=72, l1=0.3, ng1=24,           # M1
    w8=0.36, l8=0.3,                 # replica diode
    w3=0.3, l3=20.0, bulk3='VDD',    # pseudo-resistor, one segment per range
    c1a=2.265e-12, c1b=3.072e-12, c2a=7.24e-12, c2b=6.09e-12,
    wsw1=40, ngsw1=8, wsw2=80, ngsw2=16,
)

def mos(name, d, g, s, b, kind, w, l, ng=1):
    j = junction(w, ng)
    return ('X%s %s %s %s %s sg13_lv_%s w=%gu l=%gu ng=%d m=1 as=%.4gp ad=%.4gp ps=%.4gu pd=%.4gu'
            % (name, d, g, s, b, kind, w, l, ng, j['as_'], j['ad'], j['ps'], j['pd']))

def mim(name, a, b, c):
    side = (c / 1.5e-15) ** 0.5  # um, ignoring the small perimeter term
    return 'X%s %s %s cap_cmim w=%.3fu l=%.3fu m=1' % (name, a, b, side, side)

def cpara(name, a, c):
    return 'X%s %s VSS cparasitic C=%gf' % (name, a, c)

def core(p=P):
    L = ['.subckt xosc_core XI XO RQ RQB EN ENB VDD VSS',
         mos('M1', 'XO', 'XI', 'VSS', 'VSS', 'nmos', p['w1'], p['l1'], p['ng1']),
         mos('M3A', 'XI', 'VSS', 'XO', p['bulk3'], 'pmos', p['w3'], p['l3']),
         mos('M3B', 'XI', 'RQB', 'XO', p['bulk3'], 'pmos', p['w3'], p['l3']),
         mos('M8', 'XI', 'XI', 'VSS', 'VSS', 'nmos', p['w8'], p['l8']),
         mim('C1A', 'XI', 'VSS', p['c1a']), mim('C1B', 'XI', 'N1', p['c1b']),
         mim('C2A', 'XO', 'VSS', p['c2a']), mim('C2B', 'XO', 'N2', p['c2b']),
         mos('M10', 'N1', 'RQB', 'VSS', 'VSS', 'nmos', p['wsw1'], 0.13, p['ngsw1']),
         mos('M11', 'N1', 'RQB', 'VDD', 'VDD', 'pmos', 0.15, 10),
         mos('M12', 'N2', 'RQB', 'VSS', 'VSS', 'nmos', p['wsw2'], 0.13, p['ngsw2']),
         mos('M13', 'N2', 'RQB', 'VDD', 'VDD', 'pmos', 0.15, 10),
         mos('M15', 'XO', 'ENB', 'VSS', 'VSS', 'nmos', 0.3, 0.5),
         cpara('CW1', 'XI', 60), cpara('CW2', 'XO', 60), cpara('CW6', 'N1', 30), cpara('CW7', 'N2', 50),
         '.ends xosc_core']
    return '\n'.join(L)

def mirror(p=P):
    L = ['.subckt xosc_mirror VBP XO ICLK RQ RQB VDD VSS',
         mos('M2A', 'XO', 'VBP', 'VDD', 'VDD', 'pmos', 104, 2, 52),
         mos('M2B', 'XO', 'G32', 'VDD', 'VDD', 'pmos', 96, 2, 48),
         mos('M20A', 'ICLK', 'VBP', 'VDD', 'VDD', 'pmos', 16, 2, 8),
         mos('M20B', 'ICLK', 'G32', 'VDD', 'VDD', 'pmos', 16, 2, 8),
         mos('M22', 'VBP', 'RQ', 'G32', 'VSS', 'nmos', 1, 0.13),
         mos('M23', 'VBP', 'RQB', 'G32', 'VDD', 'pmos', 1, 0.13),
         mos('M24', 'G32', 'RQ', 'VDD', 'VDD', 'pmos', 0.5, 0.13),
         cpara('CW1', 'VBP', 20), cpara('CW2', 'G32', 20), cpara('CW3', 'XO', 30),
         cpara('CW4', 'ICLK', 10),
         '.ends xosc_mirror']
    return '\n'.join(L)

if __name__ == '__main__':
    open('cells.spice', 'w').write(core() + '\n\n' + mirror() + '\n')
