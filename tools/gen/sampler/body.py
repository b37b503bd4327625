S = P
def inv(name, x, y, a, z, wn, wp, note=''):
    mos('pfet_01v8', 'MP' + name, x, y, wp, 0.15, 1, z, a, 'vdda', 'vdda', '')
    mos('nfet_01v8', 'MN' + name, x, y + 100, wn, 0.15, 1, z, a, 'vssa', 'vssa', '')
    if note: text(x + 70, y + 40, note)
# PHASE BUFFERS
text(-1350, -820, 'PHASE BUFFERS', 0.3)
inv('hold1', -1300, -700, 'hold', 'hold_n', 1, 2, '')
inv('hold2', -1300, -450, 'hold_n', 'hold_l', S['wn_hold'], 2 * S['wn_hold'], 'hold_l drives body and plate grounds')
inv('trk1', -1300, -200, 'trk_b', 'trk_l', 1, 2, 'trk_l drives the pull-ups')
# BOOT CAPACITOR
text(-950, -820, 'BOOT CAPACITOR AND CHARGE PATH', 0.3)
for k in range(S['nboot']):
    cap('Cboot%d' % (k + 1), -900 + 120 * k, -700, S['wboot'], S['lboot'], 'ctop', 'cbot',
        '' if k else 'Cb, 2 x %s x %s um, about 1.1 pF' % (S['wboot'], S['lboot']))
mos('pfet_01v8', 'MPcharge', -900, -500, S['wchg'], S['lchg'], 1, 'vdda', 'gate', 'ctop', 'ctop',
    'long: recharges Cb in hold, leaks little while gate lags ctop')
mos('pfet_01v8', 'MPcbot', -900, -350, S['wcb'], S['wcb'], 1, 'vdda', 'cbot', 'vdda', 'vdda',
    'inverted near 0 V: holds cbot while the ramp starts')
mos('nfet_01v8', 'MNbotgnd', -900, -200, S['wbotgnd'], 0.15, 1, 'cbot', 'hold_l', 'vssa', 'vssa',
    'weaker than MNground, so pwell falls first')
mos('nfet_01v8', 'MNbotin', -900, -50, S['wbotin'], 0.15, 1, 'vin', 'gate', 'cbot', 'pwell',
    'follower on gate: cbot rises with the ramp')
# GATE RAMP AND DISCHARGE
text(-450, -820, 'GATE RAMP AND DISCHARGE', 0.3)
mos('nfet_01v8', 'MNpgdn2', -400, -700, 0.42, 0.15, 1, 'pgate', 'trk', 'cbot', 'vssa', 'releases MPramp at track start')
mos('pfet_01v8', 'MPramp', -400, -550, S['wramp'], S['lramp'], 1, 'gate', 'pgate', 'ctop', 'ctop',
    'weak: sets the 10 to 20 ns turn-on')
mos('nfet_01v8', 'MNdis', -400, -400, S['wdis'], S['ldis'], 1, 'gate', 'pdis', 'cbot', 'pwell',
    'gate to cbot, then to vssa in hold')
mos('pfet_01v8', 'MPpgup', -400, -250, 1, 0.15, 1, 'pgate', 'trk_l', 'vdda', 'vdda', '')
mos('nfet_01v8', 'MNpgdn', -400, -100, 0.42, 0.15, 1, 'pgate', 'gate', 'cbot', 'pwell',
    'pgate follows cbot only once gate is up')
mos('pfet_01v8', 'MPpdup', -400, 50, S['wpdup'], 0.15, 1, 'pdis', 'trk_l', 'vdda', 'vdda',
    'beats MNpddn2 at the end of track')
mos('nfet_01v8', 'MNpddn', -400, 200, 0.42, 0.15, 1, 'pdis', 'trk', 'cbot', 'vssa', '')
mos('nfet_01v8', 'MNpddn2', -400, 350, 0.42, 0.15, 1, 'pdis', 'gate', 'cbot', 'pwell', 'keeps pdis on cbot at high vin')
cap('Cwire', -400, 500, 2, 2, 'gate', 'vssa', 'gate route, about 10 fF estimate')
# P-WELL SWITCHES
text(50, -820, 'P-WELL SWITCHES', 0.3)
mos('nfet_01v8', 'MNtie', 100, -700, S['wtie'], S['ltie'], 1, 'pwell', 'gate', 'cbot', 'pwell',
    'tied through cbot, so pwell never leads cbot')
mos('nfet_01v8', 'MNground', 100, -550, S['wground'], 0.15, 1, 'pwell', 'hold_l', 'vssa', 'vssa',
    'outside the switched well')
# FINGERS
text(550, -820, 'FINGERS, ONE PER BOTTOM PLATE', 0.3)
names = ['9', '8', '7', '6', '5', '4', '3', '2', '1', '0', 'd']
for k, n in enumerate(names):
    W, nf, note = S['fingers'][k]
    mos('nfet_01v8', 'MNf' + n, 600, -700 + 130 * k, W, 0.15, nf, 'b' + n, 'gate', 'vin', 'pwell', note)
