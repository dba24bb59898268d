# spff_se_1 energy exploration (schematic level): report

Exploration of session 3 (schematic level, not laid out); the bench decks were scratch and are not kept.

## Deliverable

`candidate_b3.cdl`: candidate "B3". It uses the same subckt name and pins as the current
cell (`acrosync_hv__spff_se_1 D CLK Q VPWR VGND`, `*.LOWSWING D CLK`). The header describes the topology.
`tclsh flow/pmos_gate_check.tcl tests/prelayout/spff_se_1/b3/candidate_b3.cdl` gives PASS (21 PMOS; no
VPWR-side PMOS gate is on a low-swing net).

What it does:
- CLK drives exactly one NMOS (W 0.60). That NMOS pulls down a small node P (= !CLK), held up by a weak
  0.42/4 bleeder and a PN-gated half-latch keeper.
- PN = !P comes from a slow-rising inverter. It is the delayed inverted clock.
- CKW = NOR2(P, PN) = CLK AND delayed-!CLK. This is the implicit pulse window, and it is one full-swing node.
- Set stack: X-D-CKW-QB (2 fingers of 0.85; D nearest X; Q feedback on the lowest NMOS).
- Reset stack: QI-DB-CKW. DB's pull-up is a PN-gated PMOS in series with 0.42/3, so it is on only while CLK
  is low.
- Self-precharge: PR = NOR2(X, QB), then 3 inverters, then PRB, then MP1. X has its own keeper.
- The latch and the 30 fF output stage are unchanged.
- The old CKB→CKD→N3→N4→N5→N6 chain is gone, with the two 1.335 µm CKD pull-up chains (and their 47 µm
  route), the WS/WR NOR2s and the 0.42/2 always-on CKB pull-up.
- 44 X cards / 39 logical, against 59/52 now. Gate area 19.7 µm² against 28.1 µm²; ΣW 29.2 µm against 45.5 µm.

## The bench (same for both cells)

a scratch bench (200 MHz, 50 % duty, 30 fF, tt/ss/ff), one ngspice process per deck, at most 4 at a time on cores 2–5.
- Conditions: 200 MHz, 50 % duty, 50 ps edges, 30 fF on Q. Corners: tt 3.3/1.8, ss 3.0/1.6, ff 3.6/1.95 V, 25 C.
- Main deck per corner: 48 random cycles (seed 7), 52 calm D=1, 52 calm D=0, then 20 cycles of 0110
  (50 % activity). Q is judged 0.3 ns before each next edge: it must be ≥ 95 % / ≤ 5 % of VPWR.
- Energy is measured as bench/energy does:
  - VDDH: VPWR charge minus the load's positive charge × VPWR.
  - VDDL: VDDL × the charge the ideal CLK and D sources deliver while rising or high.
  - 0 % is the mean of calm D=0 and calm D=1; 50 % is the 0110 segment.
- CLK pin: the largest charge over the 16 calm edges (edge−0.2 ns to T/2), divided by VDDL.
- Minimum D-to-Q: 53 copies, D 900…−400 ps before the edge in 25 ps steps, rise and fall, at tt and ss.
- PR margin: PRB < VPWR−0.8 V minus Q at 90 %, on every set. It is measured on the random run and on a VDDL
  sweep of 6 points per corner: tt 3.3…1.65, ss 3.0…1.5, ff 3.6…1.65.
- X droop: the minimum of X over the 50 calm D=1 and 50 calm D=0 cycles.
- Outputs: `final_cand.out`, `final_orig.out` (full tables). Per-PMOS energy: `brk_cand.txt`, `brk_orig.txt`.

## Comparison (pre-layout, load energy excluded)

| | current spff_se_1 | candidate B3 |
|---|---|---|
| VDDH energy/cycle, tt, 0 % (D=1 / D=0 / mean) | 800 / 718 / **759 fJ** | 375 / 304 / **339 fJ** (−55 %) |
| VDDH energy/cycle, tt, 50 % | **963 fJ** | **499 fJ** (−48 %) |
| VDDL-side energy/cycle, tt, 0 % / 50 % | 3.88 / 5.78 fJ | 3.93 / 5.70 fJ |
| VDDH 0 % / 50 %, ss | 560 / 719 fJ | 240 / 367 fJ |
| VDDH 0 % / 50 %, ff | 1019 / 1275 fJ | 468 / 663 fJ |
| min D-to-Q rise/fall, tt, 30 fF (target ≤ 0.8 ns) | 0.863 / 0.831 ns: NOT met | 0.708 / 0.772 ns: met (28 ps margin) |
| min D-to-Q rise/fall, ss | 1.410 / 1.083 ns | 1.133 / 0.980 ns |
| CLK-to-Q rise/fall (max), tt / ss | 1.26/1.01, 1.81/1.40 ns | 1.11/0.86, 1.54/1.15 ns |
| CLK pin, tt / ss / ff (target ≤ 1.5 fF) | 1.20 / 1.15 / 1.25 fF | 1.21 / 1.15 / 1.27 fF |
| transistors (X cards / logical) | 59 / 52 | 44 / 39 |
| functional, 171 edges (random + calm + 0110), tt / ss / ff | 0 / 0 / 0 errors: PASS | 0 / 0 / 0 errors: PASS |
| Q high min (≥ 95 %) | 3.300 / 2.999 / 3.600 V | 3.300 / 3.000 / 3.600 V |
| calm X droop, 50 cyc. D=1 / D=0: tt | 8 / 29 mV | 7 / 5 mV |
| calm X droop: ss / ff | 7/11, 8/66 mV | 7/4, 6/7 mV |
| precharge PMOS on in calm cycles | never | never |
| PR margin, tt, VDDL 3.3 / 1.65 V | +60 / +59 ps | +194 / +197 ps |
| PR margin, ss, VDDL 3.0 / 1.65 / 1.5 V | +97 / +100 / +102 ps | +278 / +284 / +288 ps |
| PR margin, ff, VDDL 3.6 / 3.3 / 1.65 V | +47 / +41 / +37 ps | +140 / +142 / +144 ps |
| VDDL sweeps, all points, errors | 0 | 0 |

The PR margin is positive at every point of every sweep for both cells.

Where the tt energy goes (per-PMOS charge × VPWR, calm cycles, D=1 / D=0; `brk_*.txt`):
- **Current cell:**
  - CKB: always-on pull-up 194, keeper 32.
  - CKD chains: 63+63 / 70+70, keeper 11–16.
  - N3 57, N4 85, N5 54, N6 75.
  - WS or WR: ~50–60.
  - DB pull-up: 117 at D=1.
- **B3:**
  - P bleeder 109 and P keeper 61 (the remaining CLK-high fight).
  - PN 53.
  - CKW 70 / 80.
  - DB pull-up 80 at D=1 (0.5 at D=0).

## Honest limits of B3

- **Pre-layout only.** From the same bench, the current cell goes 759 → 1311 fJ, D-to-Q 0.86 → 1.80 ns and
  CLK 1.20 → 1.84 fF once laid out. B3's 28 ps D-to-Q margin and 0.3 fF CLK margin will very probably not
  survive layout. Its nets are fewer and shorter, but this is unproven.
  - WCK = 0.5 gives CLK 1.01 fF and D-to-Q 0.771/0.772 ns. That is more CLK margin but almost no D-to-Q margin.
- **0 % is still 339 fJ, about 16× dfxtp_1**, not ≈ 0. P, PN and CKW still toggle every cycle, and the P
  bleeder fights the CLK NMOS for the whole CLK-high phase.
  - Weaker bleeders (L 6–8) fail P recovery at ss.
  - Gating the bleeder off after the window (a CKW-charged node decaying through a long NMOS) saved only
    10–20 fJ, so I left it out.
- **Duty-cycle floor.** P recovers only through the bleeder and keeper: 1.5 ns after CLK falls at tt,
  1.9 ns at ss (to 80 % VPWR).
  - At ss, B3 passes with CLK high 70 % and 72 % (CLK low 1.5 / 1.4 ns) and fails at 75 % (CLK low 1.25 ns).
  - The current cell passes at 75 % and fails at 80 %. So B3 needs CLK low ≥ ~1.4 ns at ss, where the
    current cell needs ≥ ~1.25 ns.
  - Tested with `duty.py`: 40 random bits, D changing 1.6 ns into CLK high.
- **Hold time.** This is a pulsed flop. A D change this soon after the edge is still captured: B3 ≤ 0.6 ns
  at tt and ≤ 0.8 ns at ss; the current cell ≤ 0.8 / 1.2 ns (`hold.py`). B3's is shorter, but it is still
  not zero.
  - D changing 1.6 ns into CLK high (`duty.py`) was never captured: no transparency.
- **The NOR of the paper's conditional capture.** The window NOR is CKW = NOR(P, PN). The Q feedback reaches
  the lowest set NMOS directly (QB) rather than through a second NOR. On the reset side, QI−DB−CKW only pulls
  down a QI that is already low when Q = 0, so no Q-gated NOR is needed there. Whether this still counts as
  "through the NOR" is your call.
- **DB still fights** while CLK is low with D = 1: 80 fJ of the 375 fJ at calm D=1. A weaker pull-up
  (L ≥ 4) pushes the falling D-to-Q past 0.8 ns (0.876 ns at L = 4). A DB half-latch made it worse
  (1.3–1.9 ns).

## Ideas tried that did not work

1. **CLK directly on both stacks / as a shared foot (A, H).** A: P is both the window's delayed clock and the
   foot of both stacks. The footer node carries P's capacitance and X's discharge current, so X fell only to
   2.2 V at tt (capture errors). H: the paper-literal X-D-QB-Z-F stack, with a separate Z delayed clock.
   Its five-high stacks with two low-swing gates and a shared foot could not reset. A CLK NMOS per stack
   puts CLK over 1.5 fF.
2. **Data-gated front end (G, `cand_G_datagated_FAILS.cdl`).** A self-resetting pulse P fires only when
   D≠Q (D·QB ∥ DB·QI) inside CLK ∧ Z. Z is a tiny per-cycle delayed-inverted-CLK node, which is needed,
   otherwise the flop is transparent while CLK is high. In calm cycles only Z toggles.
   - tt VDDH energy: 66 fJ at calm D=0, 203 fJ at calm D=1 (mean 134), 417 fJ at 50 %.
   - CLK pin 3.5 fF: Z needs its own CLK NMOS, at L = 2 for the window.
   - D-to-Q 1.26 / 1.48 ns: the trigger adds two stages in series with D.
   - Capture errors at VDDL ≥ 2.3–2.6 V at all three corners.
   - With Z's CLK device at L = 0.5 and a series long NMOS, the window became too short and no capture happened.
   - It also needs DB at all times, with a QB-gated pull-up: a 137 fJ fight at calm D=1 with L = 4.
   - This is the route to a near-zero 0 % energy, but it needs a real redesign of the trigger and Z. It did
     not fit the time box.
3. **Weak bleeders with half-latch keepers** (idea 3). This is used in B3 for P. For DB it hurt speed.
4. **Current-starved / minimum delay chain** (idea 4). This became a single slow inverter (PN) plus the NOR.
   For the self-precharge, the existing 3-inverter chain already gives +140…+290 ps of margin.

## Post-layout (session 3, not adopted)

`spff_se_1_b3.cdl` and `layout_b3.tcl` are B3 as laid out (the CDL as above with both set
fingers and the PN pull-down at 0.75, the split-gate NMOS maximum). To try it, copy them over
`cells/spff_se_1/spff_se_1.cdl` and `cells/spff_se_1/layout.tcl`, and
`feedback_cut_case_b3.tcl` over `tests/cases/2_spff_feedback_cut/case.tcl` (the cut then ties
the QB gates of both set fingers to VPWR: tied to VGND the flop could never set, and the
calm-data check could not see redundant X transitions). The synchronisers keep the old front
end. With it, every check passed: DRC (both tools, between taps, arrays, stream abutment), LVS,
post-layout sims at tt and ss (100 MHz), the self-precharge table (margins 0.6..1.1 ns), the
calm-data check, the damaged cases, the Liberty searches at tt/ss/ff.

Energy bench (200 MHz, 30 fF, load excluded), beside the adopted cell:

| | adopted cell | B3 laid out, DB far right | B3, DB beside the reset stack (layout_b3.tcl) |
|---|---|---|---|
| area | 197.3 um2 | 154.3 um2 | 152.4 um2 |
| CLK pin tt / ss | 1.84 / 1.70 fF | 1.56 / 1.47 fF | 1.57 / 1.46 fF |
| D-Q rise / fall, tt | 1802 / 1773 ps | 1154 / 2423 ps | 1176 / 1292 ps |
| total energy at 0 %, tt | 1316.7 fJ | 587.8 fJ | 529.7 fJ |
| capture errors at 200 MHz, ss | 0 | 6 | 19 |

Why it was not adopted: at ss with CLK low for 2.5 ns, P (= !CLK) rises only through its L=4
bleeder until PN falls and turns the keeper on; in the layout P and PN settle mid-rail
(1.42 / 1.35 V), the window CKW peaks at 0.82 V and Q stops following D. The schematic
reaches 2.87 V on P in the same time. Next step: a stronger P pull-up (a shorter bleeder, or a
keeper that turns on earlier), which costs some of the CLK-high ratio current, then the
200 MHz ss energy bench must show 0 capture errors before the cell replaces the adopted one.
