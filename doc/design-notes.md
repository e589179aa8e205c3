# RecolBoost design notes

Each entry: what failed, its cause, its fix. Figures are schematic simulations (ngspice 45, SKY130 models
through `signoff sim`), named by bench and corner; "ideal-drive" marks the early hand decks in a scratch
folder that drove the gates from ideal sources (design exploration only, not part of the project).

## Channel

- **No-boost settling looked fast, boost ratio 0.67-0.68 at tt (settle, tt).** The settle bench lit both
  rows, so HS held the previous row's signal level when SHS opened; charge sharing with the 1 pF hold cap
  then slewed a quarter of the step for free, and the boost-off copy settled in ~415 ns. Cause: a bench
  that hid the worst case. Fix: the first row is dark, so the hold cap starts at the dark level and the
  column and hold cap both swing the whole step (the harder case for settle_ns): settle 212 ns, boost off
  564 ns, ratio 0.38 (settle, tt).
- **A dark row showed an FD step of 120-160 mV (ramp, tt).** The photodiode model's PD node (1 fF) kept
  the FD level from the previous transfer and shared it with FD at the next one. Fix: with TX closed the PD
  node follows the well again; electrons that the closing transfer gate pushes back go into the well (and
  come out at the next transfer, as in a real pinned photodiode). A constant transfer-gate pedestal of
  ~90-160 mV remains (the thick-oxide TX channel charge); it is common to every row and the gain and INL
  are taken against the measured FD steps.
- **The first row was not dark (settle, tt).** The photodiode well had only a 1 Tohm leak to the
  pinning voltage, as weak as ngspice's gmin to ground, so the operating point left the well half full
  and 1 V of charge moved in row 0. First fix: `.ic` on each well. That made the settle bench at fs_cold
  crawl (0.5 us of simulated time took over 4 min; the whole run hit signoff's 30 min limit), while the same
  deck without `.ic` took 47 s for 0.5 us. Fix: the photodiode model holds its well at the pinning voltage
  through 1 mS for the first 10 ns (the operating point included), then that path opens for good.
- **FD step read too early.** Read 30 ns after TX falls, FD was still following the boosted column through
  the follower's gate-source capacitance (466 vs 480 mV). Fix: FD is read where HS is, 10 ns before SHS
  falls.
- **Boost length.** With the plan's default (boost ending 10-30 ns after TX falls, boost_len 8) the column
  undershot by ~130 mV and settled in 341 ns (ideal-drive, tt); boost_len 4 gave 298 ns and 6 gave 279 ns
  (settle, tt, lit previous row). Cause: the 35 uA boost drives the follower ~90 mV past its final level,
  and the recovery tail runs with the column's tau (~50 ns). Fix: boost_len defaults to 6 on the benches
  (the boost ends with TX).
- **Headroom at fs_cold, with and without the RST driver (ramp, fs_cold).** With a plain 3.3 V RST the
  column fell to col_min_v = 0.291 V with FD steps only up to 399 mV, below the 0.3 V floor that the
  architecture set for dropping the driver; with rcb_rstdrv (RST at VDDA + ~1 V) col_min_v = 0.878 V.
  Choice: the bootstrapped driver stays.
- **INL 5.2 % at ff_hot with the RST driver (ramp, ff_hot).** The hard reset puts the column at ~2.3 V at
  3.6 V, and the first output pair (PMOS followers 10/5 at 8 uA, |Vgs| ~1.4 V; sources 8/2) pushed OUTR
  into VDDA, so the current sources left saturation at the dark end. Fix: followers 40/2 in weak
  inversion at 4 uA (|Vgs| near |Vt|), current sources 8/4 (Vdsat ~0.15 V).

## Benches and tools

- **Second sequencer in one deck had no ports.** libvvp runs one simulation a process, so a second
  d_cosim instance gets 0 inputs and 0 outputs. Fix: one sequencer per deck; the settle bench's boost-off
  copy gets the same controls with its BST input held low by a kit buffer whose input is tied to VSS,
  which is what the sequencer drives with boost_len = 0.
- **BST lasted 25 cycles with boost_len 6.** The wrapper's boost_len straps pulled each bit to the wrong
  rail. Fix: pull-up and pull-down expressions swapped.
- **R6 record: the settle bench with reltol cut tenfold (1e-6, tt).** The first try stopped on
  'timestep too small' at 67 ns, on the VDLS supply branch (a 0.5 ohm source with no decoupling: the same
  cause as at fs_cold, since fixed). The second try, with the decoupled supplies, ran 80 min and stopped on 'timestep too small' at
  347 ns, on the sequencer wrapper's dac_bridge output branch (an XSPICE source with 0.3 ns edges into a
  kit buffer). The record stays on the pending list (r6_reltol); a next try would soften that bridge's
  edges or run the solver comparison on a deck without the co-simulation.
- **Channel benches ran 2-5x slower than they need (settle, tt: over 13 min once).** The bench clock was a
  pulse with 0.2 ns edges, whose breakpoints held the time step near 0.3 ns over the whole record. Fix: a
  100 MHz sine through 50 ohm with the same rising mid-level crossings (~1 ns edges): ramp 123 s and
  settle 162 s at tt, alone on the machine.
- **Power-up bench: 6.4 min a corner.** Same cause (pulse clock). Fix: sine clock, 2 ns maximum step,
  reltol 1e-3 (the check is at 20 % / 80 % of VDDA): 2-2.75 min a corner.
- **Shifter latch with no defined start (powerup, one channel, tt, a scratch run).** With VDDA up first
  and VDL absent, the latch came up Q = 2.97 V with QB floating at 1.44 V: the start was set by small
  asymmetries. Fix: the bench starts the latches both ways by `.ic`, and its measurement refuses a
  VDDA-first case whose outputs do not show that start.
- **col_min_v read the discarded row's floor (measurement code, synthetic test).** The first row's low
  column lasts until the next reset. Fix: the floor is taken from the first kept row's TX rise on.
- **The HR residual gave a huge number on a linear ramp instead of failing (measurement code).** The
  window ratio came out at 0.9999 and passed an r < 1 test. Fix: only r < 0.9 is accepted; otherwise the
  measurement fails.
- **Noise deck.** `.noise` needs a source with an AC value as its input (a separate 0 V source now), and
  ngspice keeps per-device lines only with one point per summary. The floating diffusion has no DC
  path, so its operating point put the follower off (gm ~ 1 nS); RST is held on in the noise bench to give
  FD its reset level, and its line (reset noise, which CDS cancels) is taken out with the switches'.
- **Photodiode light as a B-source.** The settle bench scales the light per corner; a `pwl(time, ...)`
  inside a B-source extrapolates linearly past its last point, so the current reversed after the pulse
  and the well rose by 20 V (scratch test). Fix: a last point at 1 s.
- **FD step moved with the corner (settle, ss_hot 555 mV, ff_hot 652 mV, fs_cold 507 mV, same charge).**
  FD's capacitance and the transfer gate's pedestal move with process, supply and temperature. Fix: the
  settle bench scales the light per corner (found from its own fd_step_mv), and the project row fd_step
  holds 500 mV +- 5 % at every corner.

## Level shifter and RST driver

- **Slow shifter fall edge (ls, ss_hot: 3.7 ns).** PMOS loads at L = 2 um charged QB slowly. Fix: L = 1 um
  loads, 2.7 ns, still flipping with VDL at 1.3 V at the R7 corner.
- **Boosted plate B dipped 0.62 V below VDDA at the start of the RST pulse (rstdrv, first cut).** B was
  joined to RSTH while RSTH was at 0 V, sharing C_B's charge with the 1 pF line faster than the precharge
  PMOS could refill it, and forward-biasing that PMOS's junction into its n-well. Fix: a phase-1 PMOS (MPR)
  charges RSTH to VDDA first; MPS joins B to RSTH only when both are at VDDA.
- **B overshot to 4.73 V and dipped 0.46 V at the bottom-plate edges (rstdrv, second cut).** A 1 ns edge
  on D against a W = 4 um MPS. Fix: a weaker D driver (~4 ns edge) and MPS W = 10 um; B stays within 20 mV
  of RSTH.
- **B dipped 0.16 V at the end of the pulse.** MPS turned off before D had finished falling. Fix: the
  delay's PMOS from L = 1 to 3 um, so MPS turns off 8-16 ns after IN falls.
- **Delay node kicked to -0.5 V and 3.6 V by IN's edges.** The gate capacitance of an L = 20 um switch.
  Fix: a minimum switch plus a separate long-L limiter with its gate on VDDA.
- **Lift 0.763 V at ff_hot with VDDA at 3.0 V and the low MIM corner (a crossing).** C_B too small there.
  Fix: C_B from 14.5 to 15.2 um square (lift 0.821 V); the peak at high cap and 3.6 V rose from 4.71 to
  4.79 V, still under 5.0 V.

## Sequencer

- **Icarus outputs unknown until the first clock edge in a stand-alone run.** The asynchronous reset
  at time 0 is missed when rst_n starts at 0 (a time-0 race in the simulator). In co-simulation d_cosim
  starts the outputs at 0; the reset test (not built yet) must take rst_n low after time 0.
- **An adc_bridge with in_low < in_high could pass an X to the clock** (0 -> X -> 1 is two rising edges in
  Verilog). Fix: in_low = in_high = vlogic / 2.

## CI

- The whole `.ci/run` in a fresh clone (8 cores, 2026-12-22): 849 s, of which `signoff run` 691 s for the
  rows and 141 s for the planted fault; last line SIGNOFF OPEN (every transistor row met; the model and
  sequencer-flow rows are on the pending list). pytest: 78 passed. Run again after the settle bench
  learnt to print I(Mnom): 821 s (rows 672 s, fault 130 s), the same figures, SIGNOFF OPEN, exit 0.
  Last run, on the final sources (commit 99b994d): 638 s, SIGNOFF OPEN, exit 0, pytest 78 passed.
- Each bench's time at tt inside that run (8 runs sharing the cores): settle 239 s (362 s at fs_cold),
  ramp 194 s (218 s at fs_cold), powerup 195 s, power 72 s, offset 55 s a sample (30 samples), rstdrv
  23 s, noise 2 s; ls (fs_cold at 3.6 V) 3 s. Alone on the machine: settle 162 s, ramp 123 s at tt.

## Stretch rows missed (printed, gating nothing)

- **settle_stretch (300 ns): 338 ns at ss_hot, 333 ns at ff_hot (CI run).** After the boost ends the
  column recovers with its own tau = (1+beta)C/(gm + (1+beta)gmb), ~50 ns at 5 uA on ~3.8 pF; a shorter
  boost (boost_len 4) was slower at tt (298 against 279 ns, lit previous row), a longer one undershoots
  more. Not attempted further in this first cut.
- **noise_stretch (200 uV): 241 uV at tt (noise, CI run).** 209 uV of it is the column through the CDS
  filter, nearly all the pixel follower's 1/f (W/L = 2/0.5, 1 um^2). A larger follower is quieter in 1/f
  but its gate capacitance raises beta and slows settling (W/L = 4/1 has ~5x the gate-source capacitance:
  device characterisation at tt, a scratch deck). Not attempted further in this first cut.
