import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_common import *
pwl = '0 0 1000n 0 1005n 0.05 2000n 0.05 2005n 1.45 3000n 1.45 3005n 1.5'
L = head('Sampler block check: boost, finger time constant, turn-on slew, stress', pwl,
         ['* 100 uA step into b9 late in the 0.05 V track, for the finger time constant',
          'itau 0 b9 pwl(0 0 1900n 0 1900.01n 100u 1995n 100u 1995.01n 0)'])
devs = devices()
nodes = set()
pairs = {}
junctions = {}
for name, (d, g, s, b), kind in devs:
    t = [node(d), node(g), node(s), node(b)]
    nodes.update(t)
    for i in range(4):
        for j in range(i + 1, 4):
            a, c = sorted((t[i], t[j]))
            if a != c:
                pairs.setdefault((a, c), name)
    for x in (t[0], t[2]):
        pn = (t[3], x) if kind == 'n' else (x, t[3])
        if pn[0] != pn[1]:
            junctions.setdefault(pn, name)
    if kind == 'p' and t[3] != '0':
        junctions.setdefault(('0', t[3]), name + ' well')
junctions.setdefault(('pwell', 'vdda'), 'deep n-well')
def v(n): return '0' if n == '0' else 'v(%s)' % n
save = sorted(n for n in nodes if n != '0') + ['top']
L += ['.save ' + ' '.join(v(n) for n in save), '',
      '.control', 'set num_threads=1', 'tran 1n 4300n', '',
      '* BOOST', 'let vgs = v(xs.gate) - v(vin)',
      'meas tran vgs_lo find vgs at=1890n', 'meas tran vgs_hi find vgs at=2990n',
      'let vgs_lo_over_vdda = vgs_lo / v(vdda)[0]',
      'let vgs_hi_over_vdda = vgs_hi / v(vdda)[0]',
      'let vgs_change = abs(vgs_hi - vgs_lo) / vgs_lo', '',
      '* FINGER 9 TIME CONSTANT',
      'let drop = v(b9) - v(vin)',
      'meas tran drop_before find drop at=1899n', 'meas tran drop_after find drop at=1990n',
      'let drop_63 = drop_before + 0.632 * (drop_after - drop_before)',
      'meas tran t63 when drop=drop_63 cross=1 from=1900n',
      'let tau9_ns = (t63 - 1900.005n) * 1e9',
      'let ron9_ohm = (drop_after - drop_before) / 100u', '',
      '* TURN-ON SLEW',
      '* vin 0, plates parked at vref, fingers turning on from 751 ns',
      'let turn_on = (time gt 751n) * (time lt 1000n)',
      'let slew_worst = 0']
for p, n in UNITS:
    L += ['let slew_%s = -vecmin(deriv(v(%s)) * turn_on) / 1e9' % (p, p),
          'if slew_%s > slew_worst' % p, '  let slew_worst = slew_%s' % p, 'end']
L += ['', '* STRESS', '* every terminal pair of every sampler device, from the end of the first hold',
      'let window = time gt 700n', 'let pair_worst = 0', 'let forward_worst = -10', "set pair_at = none", "set forward_at = none"]
for (a, c), name in sorted(pairs.items()):
    L += ['let x = vecmax(abs(%s - %s) * window)' % (v(a), v(c)),
          'if x > pair_worst', '  let pair_worst = x', '  set pair_at = "%s %s-%s"' % (name, a, c), 'end']
for (p, nn), name in sorted(junctions.items()):
    L += ['let x = vecmax((%s - %s) * window - 10 * (1 - window))' % (v(p), v(nn)),
          'if x > forward_worst', '  let forward_worst = x', '  set forward_at = "%s %s-%s"' % (name, p, nn), 'end']
L += ['let pair_margin = v(vdda)[0] - pair_worst', '',
      '* RESULTS',
      'let vdda_v = v(vdda)[0]', 'echo "vdda = $&vdda_v"',
      'echo "vgs_lo = $&vgs_lo"', 'echo "vgs_hi = $&vgs_hi"',
      'echo "vgs_lo_over_vdda = $&vgs_lo_over_vdda"', 'echo "vgs_hi_over_vdda = $&vgs_hi_over_vdda"',
      'echo "vgs_change = $&vgs_change"',
      'echo "ron9_ohm = $&ron9_ohm"', 'echo "tau9_ns = $&tau9_ns"',
      'echo "slew_v_per_ns = $&slew_worst"',
      'echo "pair_worst_v = $&pair_worst"', 'echo "pair_margin_v = $&pair_margin"', 'echo "* worst pair at $pair_at"',
      'echo "forward_worst_v = $&forward_worst"', 'echo "* worst junction at $forward_at"',
      '.endc', '', '.end']
open('benches/sampler.sp', 'w').write('\n'.join(L) + '\n')
