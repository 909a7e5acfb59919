Design review: cases of the second review
=========================================

Cases from the second review of the plan (the issue "Cases from a second review of
the plan"), found by reading the plan and the specification; nothing was simulated
for them. Each case below held for the plan as written. Each rule stands in the block's description (doc/irs_amp.md) and each case in
signoff/pending until its bench runs on the built part.

R2-1. No row can show an unstable amplifier
-------------------------------------------

- The peaking row reads an AC sweep of Vod/d driven differentially with no mismatch.
  That sweep excites differential modes only. In common mode R1 carries no current,
  so each conveyor loop sees another load at X, and a growing common-mode pole is
  not seen.
- A differential pole pair of damping -0.7 has the magnitude response of one of
  +0.7, so peaking reads 0 dB for a growing mode too.
- Gain, offset, CMRR, noise and idd start from an operating point, which exists for
  an unstable circuit. The one transient bench (startup) reads a bias current.
- Rule for irs_amp: a transient bench on the extracted block at all 7 corners, with
  small steps of the drop d and of the common mode, 2 pF from each output to ground,
  trim codes 0 and 63. It fails unless X1, X2, outp and outn settle.
- Status: the bench settle runs on the block's schematic at all 7 corners (project row
  settle, met on the schematic at commit caa7167); the extracted block and trim codes 0
  and 63 wait for the layout and the DAC: pending row irs_amp:spec:settle.

R2-2. One start-up figure for two self-biased circuits
------------------------------------------------------

- The plan gives the constant-gm bias and the bandgap a start-up circuit each; the
  startup row reads one bias current.
- If that current comes from the constant-gm bias and the bandgap stays at 0 V at
  ss_cold, bias_ratio reads about 1.0 and passes while Iu = VBG/Ru is 0 and the
  trim does nothing. Offset, dnl and gain start from an operating point, which finds
  the working state (DR-6), so no other row shows it.
- One planted fault (start-up device removed) catches only the circuit the bench
  watches.
- Rule for irs_amp: startup.bias_ratio is the least, over both ramps, of the ratios
  of every self-biased circuit's current (constant-gm bias and bandgap at least);
  one start-up-removed fault per self-biased circuit.
- Status: not built yet (the bandgap is not built); pending rows irs_amp:spec:startup and
  brief:fault:startup_removed (one patch per self-biased circuit; the sign-off takes no
  pending row for a fault that does not exist yet).
