# irs_amp: bench results on the schematic

Run: `signoff run signoff/irs_amp.toml` within `make test`, configuration
signoff/irs_amp.toml, commit caa7167, signoff 1.6c, ngspice-45, the 7 corners of the irs_amp
limits. Netlist: the block's, build/irs_amp/irs_amp.spice of `make block B=irs_amp` (the
schematics of blocks/irs_amp at the sizes of blocks/irs_amp/sizes.tcl). Verdict: SIGNOFF
OPEN (every failure stands in signoff/pending); every ROW/schematic item is measured, and
every binding one is met. The benches were first written and run on a stand-in made from
the circuit's prototype (commit c4fc452); the figures below are the block's.

## The benches

| bench | deck | what it applies | figures |
|---|---|---|---|
| gain | benches/tb_irs_gain.sch | VCM {1.60, 1.70, 1.80, 1.90, 1.98} V x d {0, 1, 2, 5, 10, 20, 50} mV, 35 operating points | gain_min, gain_max: least and greatest (Vod(d) - Vod(0)) / d, with the VCM and d of each |
| ac | benches/tb_irs_ac.sch | d AC 1, VCM {1.60, 1.80, 1.98} V, 1 kHz to 1 GHz, 50 points a decade | bw_mhz: least -3 dB frequency against 1 kHz; peaking_db: largest gain above the 1 kHz value |
| cmrr | benches/tb_irs_cmrr.sch | VCM 1.60 to 1.98 V in 20 mV steps; at each, one AC point at 10 kHz with d AC 1, one with VCM AC 1 | cmrr_db: least 20 log10(Adm/Acm); Acm floored at 1e-9 V/V (ceiling about 206 dB) |
| noise | benches/tb_irs_noise.sch | .noise of Vod against the source of d, 100 kHz, VCM 1.80 V | vn_nv (input-referred), vout_nv, gain_100k; noise_nan from tools/noise_contrib.py |
| supply | benches/tb_irs_supply.sch | VCM {1.60, 1.98} V x d {0, 50} mV | idd_ua: greatest VDD current |
| settle | benches/tb_irs_settle.sch | d 0 to 10 mV at 100 ns, then VCM 1.80 to 1.82 V at 1.1 us, 1 ns edges | settled (1 or 0), dev_band_max, and dev / band of each net and step |
| untrimmed | benches/tb_irs_untrimmed.sch | VCM 1.80 V, d = 0, +1 mV, -1 mV | vos_uv = Vod(0) / gain_local (signed), vos_abs_uv, gain_local |

- The drop d is applied as Y1 = VCM + d/2, Y2 = VCM - d/2 (two ideal voltage-controlled
  sources): the common mode stays at VCM.
- The trim pins iout_p (X1) and iout_n (X2) are held at zero current by ideal 0 A sources.
  The trim DAC is not placed in the block, so these benches run no trim code.
- ac, cmrr, noise and settle load each output with 2 pF to ground; gain, supply and
  untrimmed have no load (DC).
- Each bench ends with exit code 1 and no figure when the part does not respond: gain under
  1 V/V (gain, ac, cmrr, noise, untrimmed), VDD current under 1 uA (supply), a net that swings
  less than half of its step (settle). An empty or wrongly pinned stand-in fails every bench
  (tests/py/test_irs_benches.py).
- Each point of gain, supply and untrimmed is an operating point after `alter`. In the
  sign-off's HSPICE mode (ngbehavior=hsa) a .dc sweep of this circuit solves every point by
  gmin stepping too: 55 points of .dc took 7.0 s against 3.9 s for the 35 operating points
  (tt, revision 1 of the prototype; without hsa a 51-point sweep took 0.76 s).
- The benches place blocks/irs_amp/irs_amp.sym; benches/xschemrc finds it and the block's
  primitives, and sources blocks/irs_amp/sizes.tcl for the kit devices of its schematics.

## Rows on the schematic, 7 corners

Binding rows of the irs_amp limits and of the project; mismatch-free runs.

| row | figure | limit | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| gain_lo | gain.gain_min | >= 19.6 V/V | 19.918 | 19.876 | 19.933 | 19.845 | 19.927 | 19.898 | 19.930 |
| gain_hi | gain.gain_max | <= 20.4 V/V | 19.954 | 19.934 | 19.967 | 19.925 | 19.965 | 19.942 | 19.969 |
| bw | ac.bw_mhz | >= 5.0 MHz | 10.202 | 10.166 | 9.807 | 7.307 | 7.049 | 14.509 | 14.102 |
| peaking | ac.peaking_db | <= 1.0 dB | 0.004 | 0.000 | 0.003 | 0.000 | 0.000 | 0.298 | 0.163 |
| idd | supply.idd_ua | <= 400 uA | 167.8 | 130.9 | 217.9 | 112.0 | 186.6 | 159.2 | 266.2 |
| settle (project) | settle.settled | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| noise_generators (project) | noise.noise_nan | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| noise (stretch) | noise.vn_nv | <= 50 nV/rtHz | 56.46 | 49.88 | 65.88 | 53.46 | 70.45 | 45.82 | 60.65 |

Where the worst falls, at every corner: gain_min at VCM 1.60 V, d 50 mV; gain_max at VCM
1.98 V, d 1 mV; bw at VCM 1.60 V; idd at d = 0, VCM 1.98 V (tt, tt_hot, ss_hot, ff_hot) or
1.60 V (tt_cold, ss_cold, ff_cold). The noise stretch row is missed at 6 of 7 corners (met at tt_cold and ff_cold only: 49.88
and 45.82 nV/rtHz).

These figures are on the primitives' schematic subcircuits with the trim pins at 0 A. With
the trim DAC on X1 and X2, gain_lo fails at ss_cold (and at the crossing ff_cold with res and
cap high) away from mid-scale and sits at its limit at ss_cold at mid-scale; cmrr fails
without mismatch at codes away from mid-scale; the settle rule fails at codes 0, 32 and 63.
With the primitives' extracted netlists, peaking exceeds 1 dB at every corner and the settle
rule fails at tt.

Rows under mismatch (30 fixed-seed samples; sample k has the same seed at each corner, so
the worst sample is the same one at every corner):

| row | figure | limit | corners | least | greatest | worst at |
|---|---|---|---|---|---|---|
| gain_mc_lo | gain.gain_min | >= 19.6 V/V, every sample | tt | 19.847 | 19.966 | tt sample 17 |
| gain_mc_hi | gain.gain_max | <= 20.4 V/V, every sample | tt | 19.887 | 20.003 | tt sample 7 |
| cmrr | cmrr.cmrr_db | >= 55 dB, every sample | 7 | 70.12 | 97.54 | ss_cold sample 14 |

Worst CMRR of the 30 samples at each corner: tt 71.01, tt_cold 70.37, tt_hot 71.21,
ss_cold 70.12, ss_hot 71.05, ff_cold 70.74, ff_hot 71.39 dB.

## The untrimmed offset (project stretch rows)

VCM 1.80 V, d = 0, trim pins at zero current, 30 samples at each corner; vos = Vod(0) /
gain_local. Bounds from the plan (architecture, section 3; design review DR-2): sigma
<= 1.9 mV for the +-6.3 mV range of a 0.20 mV step, and every sample within +-6.3 mV.

| corner | sigma, uV (untrimmed_sigma, <= 1900) | largest abs, uV (untrimmed_abs, <= 6300) |
|---|---|---|
| tt | 1817.8 | 5186.1 |
| tt_cold | 1846.0 | 5314.7 |
| tt_hot | 1809.5 | 5097.2 |
| ss_cold | 1896.9 | 5435.7 |
| ss_hot | 1850.1 | 5205.8 |
| ff_cold | 1788.3 | 5169.5 |
| ff_hot | 1762.5 | 4971.3 |

Both stretch rows are met at every corner; sigma with 0.2 % (ss_cold) to 7 % of margin.

Against the sizing (sizing/compare_irs.py --flavor block --corner tt --samples 300 on the
same netlist, seeds 1 to 300, commit ab9fd94): sigma(Vos1 - Vos2) predicted 1.738 mV
(Pelgrom, device class by device class: the sizing page), simulated 1.769 mV over 300
samples (ratio 1.018); the sign-off's 30 samples at tt give 1.818 mV.

## The sizing's predictions against the block's schematic

| figure, tt | predicted | simulated | run |
|---|---|---|---|
| sigma(gain) | 0.150 % | 0.143 % (gain_min), 0.145 % (gain_max), 300 samples | `signoff sim signoff/irs_amp.toml gain --schematic --samples 300 --corner tt`, commit 548d0b3 |
| sigma(Vos1 - Vos2) | 1.738 mV | 1.769 mV, 300 samples | sizing/compare_irs.py --flavor block, commit ab9fd94 |
| the other 8 figures of compare_irs | within 1/1.5 to 1.5 (0.1 V for voltages) | 10 of 10 PASS | sizing/compare_irs.py --flavor block --samples 300, commit ab9fd94 |

## Settling (second review, case 1)

Band 1 % of each net's step; time 10 time constants of the bw row's 5 MHz, 10 / (2 pi
5 MHz) = 318.3 ns after each step; each net watched from then to the end of its window
(1.1 us after the d step, 2.1 us after the VCM step). X1 and X2 are read at the trim pins.

| step | X1, X2 | outp, outn |
|---|---|---|
| d 0 to 10 mV | 5 mV each, band 50 uV | 100 mV each at the gain of 20, band 1 mV |
| VCM 1.80 to 1.82 V (d 10 mV) | 20 mV each, band 200 uV | 0 nominal, band 1 mV |

Every corner settled on the block's netlist (settled = 1, commit caa7167). Largest
deviation over its band (dev_band_max) on the stand-in (commit c4fc452), every corner settled: tt 0.008,
tt_cold 0.020, tt_hot 0.016, ss_cold 0.040, ss_hot 0.025, ff_cold 0.020, ff_hot 0.008. The
deviations come in steps of 1 uV (ngspice's node tolerance vntol is 1 uV).
A stand-in whose X1 and X2 ring at 10 MHz with Q 20 fails settle while the ac bench reads
no peaking for it (tests/py/test_irs_benches.py): the case the review names.

## Noise: .noise against a transient-noise run

ngspice 45 makes noise in a transient only in independent sources with trnoise; the kit's
devices are noiseless in a transient. The comparison (tools/noise_tran.py, the sign-off's
command bench noise_tran; run once: `signoff sim signoff/irs_amp.toml noise_tran --schematic
--corner tt`, commit c4fc452, tt, the stand-in netlist made from the prototype) therefore checks the two paths that
.noise uses, with white sources of the bench:

| path | source in the transient | .noise value, nV/rtHz | transient, nV/rtHz (70-130 kHz, Welch) | ratio (0.8 to 1.25) |
|---|---|---|---|---|
| d to Vod (the input referral, gain_100k 19.976) | 1 uV/rtHz in series with d | 19976 | 19982 | 1.0003 |
| a current between X1 and X2 to Vod (R1's noise path) | 100 pA/rtHz from X1 to X2 | 20035 (onoise of a 10 MOhm RAUX, scaled) | 20587 | 1.0275 |

The same run's .noise gives 56.854 nV/rtHz at the input with RAUX in place (the noise bench:
56.864). Transient: 2.1 ms at a 0.1 us step, the first 100 us dropped; 101 s for the three
ngspice runs. An earlier run of it on revision 1 of the prototype gave 0.945 and 1.025.

The kit's negative thermal noise of a fully-on nfet_g5v0d10v5: in a test deck with one such
switch (W 4, L 0.5, gate at 3.3 V, 10 kOhm on each side, tt) ngspice prints the switch's
generator as nan and leaves it out of the total. The noise bench writes every generator to
noise_contrib.txt and tools/noise_contrib.py counts the nan or negative ones (row
noise_generators, 0 at every corner: 1416 generator vectors each).

## Runs and time

Run count of one `signoff run signoff/irs_amp.toml`: 485 ngspice runs (gain 37: 7 corners
and 30 samples at tt; ac 7; cmrr 210; noise 7; supply 7; settle 7; untrimmed 210). The
rowless bench noise_tran is not run by it.

Seconds per run: the wall time of one `signoff sim signoff/irs_amp.toml BENCH --schematic
--corner C --samples 0` (one ngspice run and the sign-off's own set-up), commit c4fc452:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain | 5.15 | 4.42 | 4.14 |
| ac | 1.15 | 1.04 | 1.07 |
| cmrr | 5.48 | 4.86 | 4.45 |
| noise | 1.13 | 1.13 | 0.96 |
| supply | 1.21 | 1.02 | 1.15 |
| settle | 1.59 | 1.72 | 1.59 |
| untrimmed | 1.08 | 1.10 | 1.19 |

Sum at these times: gain 37 x 4.6 + cmrr 210 x 4.9 + untrimmed 210 x 1.1 + 35 others x 1.3
= about 1,480 s, 25 CPU-minutes. On the block's netlist (commit ab9fd94 with the benches merged, the same netlist as
caa7167) one `signoff run signoff/irs_amp.toml` took 2 min 51 s of wall time and 21 min 37 s
of CPU on 8 cores. On the stand-in the whole run took 3 min 39 s of wall time and 22 min 50 s
of CPU on 8 cores shared with other jobs: at 2 cores that CPU time is 11.5 minutes, within the
30 minutes of irs_amp's share of the 60-minute CI.

## Not run, and why

| row | state |
|---|---|
| gain_lo ... noise_generators, the rows themselves | need the extracted layout: pending; each held by its ROW/schematic item above |
| offset, offset_sys, dnl, offset_fixed | no trim bench: the trim DAC is not placed in the block |
| startup | no startup bench: the bandgap is not built (second review, case 2) |
| area | stretch; needs the layout |
| trim codes 0 and 63 in idd and settle | The trim DAC is not placed in the block, so these benches run no trim code. |
