import math, re
UNITS = [('b9', 512), ('b8', 256), ('b7', 128), ('b6', 64), ('b5', 32), ('b4', 16), ('b3', 8), ('b2', 4), ('b1', 2), ('b0', 1), ('bd', 1)]
UNIT = 2.0 * 2.25 + 0.19 * 6.0
def side(n):
    c = UNIT * n
    return (-0.76 + math.sqrt(0.76 ** 2 + 8 * c)) / 4
def loads():
    L = ['* ARRAY LOAD', '* Each plate carries MIM of its own weight to top; b9 to b7 are split into 128-unit squares.']
    for p, n in UNITS:
        pieces = max(1, n // 128)
        s = side(n // pieces)
        for k in range(pieces):
            L.append('xc%s_%d top %s sky130_fd_pr__cap_mim_m3_1 w=%.3f l=%.3f' % (p, k, p, s, s))
    return L
def drivers():
    L = ['* PLATE FIXTURE', '* Bench stand-in for the drivers: each plate is pulled to vssa, then parked at vref, in every hold.']
    for p, n in UNITS:
        wn = max(0.42, round(2.0 * n / 512, 2)); wp = max(0.42, round(4.0 * n / 512, 2))
        L.append('xdn_%s %s dn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=%g ad=%g as=%g pd=%g ps=%g' % (p, p, wn, wn * .29, wn * .29, 2 * (wn + .29), 2 * (wn + .29)))
        L.append('xpk_%s %s park_b vrefp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=%g ad=%g as=%g pd=%g ps=%g' % (p, p, wp, wp * .29, wp * .29, 2 * (wp + .29), 2 * (wp + .29)))
    return L
def devices():
    devs = []
    for line in open('build/xschem/sampler.spice'):
        f = line.split()
        if f and f[0].startswith('XM'):
            devs.append((f[0], f[1:5], 'p' if 'pfet' in f[5] else 'n'))
    return devs
def node(n):
    if n == 'vssa': return '0'
    if n in ('vin', 'trk', 'trk_b', 'hold', 'pwell', 'vdda') or re.match(r'b[0-9d]$', n): return n
    return 'xs.' + n
