centre_frequency: 2.45G
band: [2.40G, 2.4835G]
coarse_span: 18%
core_current_max: 6m
loop_gain_min: 2
loop_gain_margin: 2%
phase_noise: -105 at 1M
sequence: i_leads_q
supply: 1.2V
iref: 50u
kit: $PDK_ROOT/ihp-sg13g2

corners: [tt, ss_hot, ss_cold]

corner:
  tt:         {process: tt, vdd: 1.20V, temp: 27C, cap: typ, res: typ}
  ss_hot:     {process: ss, vdd: 1.14V, temp: 85C, cap: wcs, res: wcs}
  ff_cold:    {process: ff, vdd: 1.26V, temp: -40C, cap: bcs, res: bcs}
  ss_cold:    {process: ss, vdd: 1.14V, temp: -40C, cap: wcs, res: wcs}
  ff_hot_low: {process: ff, vdd: 1.14V, temp: 85C, cap: typ, res: typ}
  sf:         {process: sf, vdd: 1.20V, temp: 27C, cap: typ, res: typ}
  fs:         {process: fs, vdd: 1.20V, temp: 27C, cap: typ, res: typ}
  ss_mim_bcs: {process: ss, vdd: 1.14V, temp: 85C, cap: bcs, res: wcs}
  ff_mim_wcs: {process: ff, vdd: 1.26V, temp: -40C, cap: wcs, res: bcs}
