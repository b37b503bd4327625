import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_common import *
# cycle m tracks from 1000m+751 to 1000m+1000 ns; cycle 0 is a warm-up at 0.05 V, cycle m >= 1 holds level m-1
pts = ['0 0.05']
for m in range(1, 16):
    pts.append('%dn %.2f %dn %.2f' % (1000 * m + 3, 0.05 + 0.1 * max(m - 2, 0), 1000 * m + 8, 0.05 + 0.1 * (m - 1)))
L = head('Ron ratio of finger 9 over 15 tracking levels', ' '.join(pts),
         ['* 100 uA into b9 for the last 95 ns of every track',
          'itest 0 b9 pulse(0 100u 900n 0.01n 0.01n 95n 1u)'])
L += ['.save v(b9) v(vin) v(xs.gate) v(vdda)', '',
      '.control', 'set num_threads=1', 'tran 1n 16000n', '',
      '* RON PER LEVEL',
      'let drop = v(b9) - v(vin)',
      'let vgs = v(xs.gate) - v(vin)',
      'let ron = vector(15)',
      'let m = 1',
      'while m <= 15',
      '  let t_before = 1000n * m + 895n',
      '  let t_after = 1000n * m + 990n',
      '  meas tran before find drop at=$&t_before',
      '  meas tran after find drop at=$&t_after',
      '  let ron[m - 1] = (after - before) / 100u',
      '  destroy_vectors = 0',
      '  let m = m + 1',
      'end',
      'meas tran vgs_lo find vgs at=1895n',
      'meas tran vgs_hi find vgs at=15895n', '',
      '* RESULTS',
      'let ron_min_ohm = vecmin(ron)', 'let ron_max_ohm = vecmax(ron)',
      'let ratio = ron_max_ohm / ron_min_ohm',
      'echo "ron_min_ohm = $&ron_min_ohm"', 'echo "ron_max_ohm = $&ron_max_ohm"',
      'echo "ratio = $&ratio"', 'echo "vgs_lo = $&vgs_lo"', 'echo "vgs_hi = $&vgs_hi"',
      '.endc', '', '.end']
L = [l for l in L if 'destroy_vectors' not in l]
open('benches/ron.sp', 'w').write('\n'.join(L) + '\n')
