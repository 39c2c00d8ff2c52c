# driverows — DRVHV_SKY130A

A thick-oxide standard-cell library for SkyWater sky130: `sky130_fd_pr__nfet_g5v0d10v5` /
`pfet_g5v0d10v5` cells (L ≥ 0.5 µm) at 3.3 V that favour yield over density: every rule is
drawn at a relaxed value above the deck minimum, every node on at least two contacts.

## Set-up (two commands)

```
make        # venv with pinned packages, then every cell: GDS + Magic view (build/), LEF (design/)
make test   # the same build, then pytest: rules -> row -> primitives -> cells -> checks -> damage -> Liberty
```

Both need the tools on PATH (magic, netgen, klayout, xschem, iverilog/vvp, ngspice, yosys,
openroad, sta; found through PATH, never at a fixed path), `$PDK_ROOT` holding `sky130A` and, for
the routed block, `$FLOW_HOME` (the OpenROAD-flow-scripts `flow/` folder). `make test` first checks
every tool (`python3 -m driverows.tools`: exit 2 naming the missing ones); any tool missing later,
or hanging past its guard, is one `error:` line naming it and exit 2 (`driverows/tools.py`, the one
way the project starts a tool). A tool that ran but did not do its job (a non-zero exit, no output,
an output file missing or empty, a value that is not a number) is one `error:` line naming the tool
and the log its output is kept in, and exit 2: exit 1 only ever means violations found. `.ci/run` also installs, with `apt-get`, the Debian packages the
Makefile, scripts and tests call when one is missing (make, bc, util-linux, git, diffutils, patch,
gawk, sed, grep, coreutils, findutils), checks the tools, then runs `make test`; it needs no
HOME of its own (an empty one works: xschem's settings folder is made before the LVS pool
starts, and each xschem run keeps its undo in memory, since runs started together with disk undo
exited 1, some with the netlist cut off). Every ngspice deck we write sets `set num_threads=1`
at the top of its `.control` block (`driverows.tools.ngspice` refuses a deck without it):
ngspice ignores `OMP_NUM_THREADS` and otherwise runs 2 threads, so a pool of N workers ran 2N.
OpenROAD routes with `OR_SEED` fixed in the platform; the Monte Carlo and the gcd testbench draw
from fixed seeds. `make drc`, `make lvs` and `make margin` rerun the checks alone and rewrite
`reports/drc.md`, `reports/lvs.md` and `reports/margin.md`; `make xor` and `make lef-check` run the
kit XOR and the LEF-versus-layout check. `.ci/run` calls `make test`, which ends, whatever
pytest's result, with the per-stage time table, the list of unmet figures and a check that the
run changed no tracked file (`make test` on a clean clone leaves `git status` clean: committed
reports hold values, never run times); its exit code is pytest's.

- `make ci-times` writes the last run's table (`build/stages.tsv`) into `reports/ci-times.md`
  (one section per core count); only this target writes it.
- `reports/unmet.md`: every target figure the issues set and not met yet (figure, target,
  measured, where measured, issue). Edit `reports/unmet.yaml`, then `make unmet` writes the
  `.md` (a test holds the two equal). A target not met goes there; no test is skipped or xfailed
  (a test enforces it). A test case that measures a listed miss is named in its row's `cases`
  (`<test file>::<test>[<params>]`): it runs in every `make test` and must fail; its failure is
  printed under its row and does not fail the run, a pass does until the row is updated
  (`tests/listed_misses.py`, tested).
- `make release VERSION=x.y.z` tags the version, and refuses (exit 2, naming the rows) while
  `reports/unmet.yaml` lists a figure.
- `make` is safe to interrupt and to repeat: tracked files (`design/*.lef`) are written
  atomically and only when their text changes, never deleted by make; a second `make` does
  nothing; a second `make` started in the same checkout while one runs exits 2 ("another make
  is running in this checkout"). `DRIVEROWS_JOBS` sets the parallel tool processes (default:
  the CPUs this process may use); `make CELLS="drvhv_inv_1 drvhv_tap"` builds only those cells.

## Layout

| path | what |
|---|---|
| `tech/rules.yaml` | the rule table: kit rule name, `deck_min`, `relaxed`, source. Generators read only `relaxed` (`driverows/rules.py`). |
| `tech/row.yaml` | the row template's own choices: SITE `drvhv_site` 0.48 × 5.92 µm, 16 met1 tracks at 0.37 µm, li1 pin tracks at 0.48 µm, rail width, nwell height |
| `tech/layers.yaml` | kit layer names → GDS layer/datatype |
| `driverows/row.py` | the row template (laygo2 Design, grids): rails, nwell/hvi/implant bands, rail contacts, supply taps |
| `driverows/registry.py` | the cell registry: every `design/DRVHV_SKY130A/<cell>.py` |
| `driverows/gds.py`, `lef.py` | exporters: laygo2 objects → GDS (gdstk); GDS → LEF |
| `driverows/arrays.py` | test layouts: cell between taps; abutment array |
| `design/DRVHV_SKY130A/<cell>.*` | per cell: `.py` generator, `.sch`, `.sym`, `.v`, `.md`, `.yaml` spec, `.lef` |
| `driverows/fet.py`, `primitives.py`, `tech/primitives.yaml` | FET primitives (NCH/PCH_<k>C<L>F, fingers) as laygo2 templates; the family built as test structures — see `docs/primitives.md` |
| `driverows/logic.py` | the pins every cell carries (pin shapes, VPB/VNB body pins) |
| `driverows/gates.py` | every logic cell on gate columns at the contacted pitch (inverters, buffers, NAND/NOR/AOI/OAI/MUX, flop, latch, ties, decaps): full, split and half columns, the met1 lane router, pin tabs onto li1 tracks |
| `driverows/views.py` | views of the gate-column cells: `.sch`/`.sym` from the cell's `DEVICES`, `.v`/`.md`/`.yaml` from `CELL`, the layout and the tt Liberty (`make views`) |
| `platform/drvhv/`, `driverows/platform.py` | our OpenROAD-flow-scripts platform: `config.mk` (with the kit's OpenRCX rules), PDN, KLayout `.lyt`, latch map; `drvhv.tlef`, `make_tracks.tcl`, `tapcell.tcl`, `setRC.tcl` written from the rule table (`make platform`) |
| `block/counter8/`, `block/gcd/`, `checks/block.py`, `checks/taps.py`, `checks/antenna.py` | the routed blocks (counter8: RTL, SDC, testbench; gcd: config, SDC, testbench around ORFS's RTL) and their sign-off (`make block` → `reports/block.md`, `make block DESIGN=gcd` → `reports/block_gcd.md`), the latch-up tap check, the antenna check |
| `driverows/stress.py`, `checks/oxide.py`, `driverows/characterise/shifter.py` | terminal stress of every device in a simulation (recorded by the function check and the level shifters' characterisation), the oxide safety check against the kit's ratings (`make oxide`, `reports/oxide.md`), the lowest LVPWR a level shifter switches at |
| `checks/static.py` | tie output level under load, decap capacitance and leakage (`make static`) |
| `checks/drc.py`, `lvs.py`, `margin.py`, `function.py`, `lef_layout.py`, `xor_kit.py`, `damage.py` | the check harness (DRC, LVS, margin checker, extracted function check, LEF versus layout, XOR against the kit) and the damaged copies that prove they can fail |
| `char/`, `driverows/characterise/` | characterisation benches, measure files, axes and corners (`char/`); the package: `models` (kit models cut to g5v0d10v5 at run time) → `runner` (cache, the one simulator pool) → `combinational` → `sequential` → `batch` → `liberty` (writer and reader), imports running that way only |
| `driverows/extract.py`, `netlist.py` | Magic extraction in a fresh process; the simulation netlist (parasitic caps, merged fingers) that characterisation, views and the function checks share |
| `lib/drvhv__<corner>.lib` | Liberty per corner (tt/ss 3.3 V in CI; ff 3.3 V and tt/ss/ff 5 V from `make corners`, which also runs the extracted function check at ff 3.3 V and tt/ss/ff 5 V: `checks.function --vdd 5.0`) |
| `checks/libcheck.py`, `liberty_rules.py`, `reltol.py`, `bench/char_bench.py`, `bench/state_figures.py` | Liberty checks (OpenSTA, Yosys, 10 % recheck), the Liberty's rules in every input state, reltol report, characterisation benchmark, the independent re-measurement of the per-state figures (`reports/liberty_states.md`) |
| `tests/` | pytest, ordered by hierarchy; `tests/cases/` holds inputs the project writes itself |

## Cells

| cell | sites | class |
|---|---|---|
| drvhv_tap | 3 | CORE WELLTAP (n-tap to VPWR, p-tap to VGND, 2 licon cuts each, 3 mcon per rail) |
| drvhv_fill_1 / _2 / _4 | 1 / 2 / 4 | CORE SPACER |
| drvhv_inv_1 / _2 / _4 / _8 / _16 | 4 / 5 / 9 / 16 / 29 | CORE: Y = !A, NCH_2C1F0 / PCH_5C1F0 × 1…16 gates |
| drvhv_buf_2 / _4 / _8 / _16 | 7 / 11 / 19 / 36 | CORE: X = A, two inverter stages (1→2, 1→4, 2→8, 4→16 gates) |
| drvhv_nand2_1 / _2 / _4 | 5 / 9 / 16 | CORE: Y = !(A&B); series NCH_2C1F0, parallel PCH_5C1F0 |
| drvhv_nor2_1 / _2 | 5 / 9 | CORE: Y = !(A\|B); one (two) A-B PCH_5C1F0 stacks, NCH_2C1F0 |
| drvhv_nand3_1 | 7 | CORE: Y = !(A&B&C); one A-B-C NCH_3C1F0 stack, PCH_5C1F0 |
| drvhv_aoi21_1 / drvhv_oai21_1 | 7 / 7 | CORE: Y = !(A1&A2\|B1) / Y = !((A1\|A2)&B1), NCH_3C1F0 / PCH_5C1F0 |
| drvhv_mux2_1 | 15 | CORE: X = S ? A1 : A0 (small S inverter and AOI22-style core, inv_1-size output inverter) |
| drvhv_tiehi / drvhv_tielo | 4 / 4 | CORE: HI / LO through a device drain, gate held by a diode-connected device |
| drvhv_decap_4 / _8 | 9 / 16 | CORE SPACER: 4 / 8 gate columns, cross-coupled hi/lo gates |
| drvhv_dfrtp_1 | 43 | CORE: positive-edge D flop, asynchronous active-low RESET_B, Q (C²MOS / transmission-gate master-slave, clocked feedback) |
| drvhv_sdfrtp_1 | 43 | CORE: scan flop, Q <= SCE ? SCD : D on the rising CLK, asynchronous active-low RESET_B (AOI22 scan mux into dfrtp_1's master-slave, clocked devices sharing columns) |
| drvhv_dlxtp_1 | 18 | CORE: transparent-high D latch (C²MOS input, clocked feedback) |
| drvhv_lsup_1 / _4 | 20 / 23 | CORE, level shifter up: A from the 1.8 V domain (LVPWR), X at VPWR (3.3 or 5 V) |
| drvhv_lsdn_1 / _4 | 14 / 32 | CORE, level shifter down: A at VPWR levels, X at LVPWR (1.8 V) |
| drvhv_schmitt_1 | 14 | CORE: X = A with hysteresis (six-device Schmitt trigger, feedback devices on the other row's rail; VT+ 2.12 / VT− 1.33 V at tt, 3.3 V) |
| drvhv_einvp_1 / drvhv_ebufn_2 | 8 / 14 | CORE tri-state: Z = !A while TE (active high) / Z = A while !TE_B (active low), two fingers |
| drvhv_and2_1 / _2 / _4, drvhv_or2_1 / _2 / _4 | 8 / 10 / 14 each | CORE: X = A & B / A \| B (NAND2 / NOR2 and an output inverter of 1 / 2 / 4 fingers) |
| drvhv_and3_1, drvhv_or3_1, drvhv_nor3_1, drvhv_nor2_4 | 10 / 10 / 7 / 16 | CORE: three-input AND / OR / NOR; NOR2 at four times drvhv_nor2_1 |
| drvhv_a21o_1, drvhv_o21a_1, drvhv_a22oi_1, drvhv_o22ai_1 | 10 / 10 / 9 / 9 | CORE: X = A1&A2 \| B1; X = (A1 \| A2)&B1; Y = !(A1&A2 \| B1&B2); Y = !((A1 \| A2)&(B1 \| B2)) |
| drvhv_xor2_1, drvhv_xnor2_1, drvhv_mux2i_1 | 15 / 15 / 12 | CORE: Y = A ^ B, Y = !(A ^ B) (input inverters and an AOI22); Y = !(S ? A1 : A0) |
| drvhv_nand2_8, drvhv_mux2_4, drvhv_mux4_1 | 29 / 20 / 33 | CORE: NAND2 at eight times nand2_1; X = S ? A1 : A0 with a 4-finger output; 4:1 multiplexer (three AOI22s) |
| drvhv_xor2_2, drvhv_xnor2_2 | 20 / 20 | CORE: Y = A ^ B / !(A ^ B), drive 2 (the other's AOI22 core and a 2-finger inverter) |
| drvhv_ha_1, drvhv_fa_1 | 20 / 41 | CORE: half adder (COUT = A & B, SUM = A ^ B); full adder (mirror carry stage, SUM by a propagate multiplexer); Yosys's adder map targets them |
| drvhv_dfrtp_4, drvhv_dfxtp_1 | 40 / 31 | CORE: D flop with RESET_B and a 4-finger Q; D flop without reset (sdfrtp_1's master-slave without the mux) |
| drvhv_dfrbp_1, drvhv_dfstp_1 | 41 / 38 | CORE: D flop with RESET_B and both outputs Q, Q_N; D flop with active-low asynchronous set SET_B |
| drvhv_dlxtn_1 | 18 | CORE: D latch transparent while GATE_N is low |
| drvhv_dlygate4 | 18 | CORE: delay buffer for hold fixing (four L = 1.0 µm inverters, 1.17 ns tt / 1.50 ns ss), dont_use |
| drvhv_clkinv_1 … _16, drvhv_clkbuf_1 … _16 | 4–29 / 8–44 | CORE clock-tree cells, rise and fall within 5 % at 0.2 ns / 20 fF × drive; CTS_BUF_LIST (clkbuf_2–16), dont_use for logic |
| drvhv_diode_2 | 5 | CORE ANTENNACELL: DIODE pin on an n+/substrate diode (`sky130_fd_pr__diode_pw2nd_11v0`, 0.44 µm²), placed by `repair_antennas`, dont_use for synthesis |

Logic cells: input pins on li1 gate pads, outputs on li1 stripes, each with a tab on a 0.48 µm
li1 track; VPWR/VGND met1 rails, VPB (nwell) and VNB (substrate) body pins tied by
`drvhv_tap`. Wp/Wn = 1.77/0.69 per gate balances rise and fall at 3.3 V (switching threshold
1.578 V at tt). Sizes, area and measured delays are in each cell's datasheet
(`design/DRVHV_SKY130A/<cell>.md`); results of every check per cell in `reports/cells.md`;
every cell next to the kit's thick-oxide library in `reports/kit_compare.md` (`make compare`).

### Gate-column cells (`driverows/gates.py`)

Every logic cell (inverters and buffers included) is drawn on gate columns at the contacted
pitch, L + 2 licon.11 + licon.1 = 0.82 µm with the relaxed values: the S/D stripe between
two gates holds its cut column exactly licon.11 from both gates, so the pitch is set by the
contacts the yield rules ask for and nothing else. A diffusion break between segments is
2 (licon.1/2 + licon.5a) + hvdifftap.15a = 0.63 µm stripe to stripe. Every S/D stripe is
contacted with two cuts or more, inner nodes of series stacks included; the margin checker
lists any single-cut diffusion or li–met1 connection, and none remains.

Why this architecture (measured in `reports/kit_compare.md`, area 2.27× → 1.56× the
kit's hvl cells, no cell above 1.98×):
- **Contacted pitch, gates off-track.** The old 0.96 µm column pitch put every gate and every
  stripe on an li1 track and gave every gate two sites. Now gates and stripes sit at 0.41 µm
  spacing (li1 of a stripe and of the next gate pad keep li.3 exactly), off the 0.48 µm
  tracks; each pin gets a tab onto the nearest track where that keeps li.3 to every other
  net: an input pad runs along its own gate (nothing else is at that x) to a free met1
  track, an output over its own stripe, beside the gates. The placement is shifted, when
  that helps, so an input gate lands on a track. inv_1 is 4 sites (was 5), nand2_1 5 (was 8).
- **Stacks sized, not duplicated.** nor2_1 is one A-B pfet stack (was two), nand3_1 one
  A-B-C nfet stack (was two), aoi21/oai21 one B1 device (was two). The self-imposed "worst
  edge ≤ 1.5 × the inverter" that forced the duplication is gone: each gate's spec states the
  ratio its topology gives (nand2 1.7, nor2 1.9, aoi21/oai21 2.1, mux2 3.2, tested), and the
  sizing target is the kit: worst delay at (0.2 ns, 10/50 fF) geomean ≤ 1.0× hvl (0.99 / 0.96).
- **Devices sized per group.** A cell may give each diffusion segment its own primitives
  (`gates.sized`, DEVICES entries naming their primitive): mux2 and the flop/latch use
  NCH_2C1F0 / PCH_2C1F0 (0.69 µm, the narrowest two-cut device) where speed is not needed.
- **Uncontacted inner nodes** were weighed and not used: in every static gate here the
  other row has a contacted stripe in the same column, so dropping the inner contact saves
  no width (the pitch is set by the other row); half columns (below) do use a shared
  uncontacted diffusion where a node runs on under a gate of the other row.
- **Poly contacts in the gap.** Each full gate column's two stacked poly contacts (one on each half of a
  split column and on a half column; the margin checker's list (d) counts them) sit in the nfet-pfet gap
  within licon.14 / npc.4 of the nfet and licon.9 (now in the rule table) below the psdm band;
  the window holds them for nfets up to NCH_3C1F0 (W 1.05).

Columns come in three kinds: a full gate (one poly for the nfet and the pfet); a split column
(a pair (nfet gate, pfet gate): the poly is cut in the gap, each half ends in one poly
contact — one cut: a gate contact carries no DC current, the two-cut rule is for diffusion
contacts and li–met1 connections); a half column (a pair with None on one side: a device in
one row only, the other row's node runs on under it, uncontacted there, and its pad reaches a
lane on either side). Routing is a small lane router: each net joining two or more terminals
gets a met1 lane (two stacked mcon at each terminal) in one of six slots between the rails
or one centred in the gap, or two lanes (nfet side, pfet side) joined where the net has a
stripe in both rows; li1 segments of different nets never meet at one x, lanes of different
nets keep two sites apart in x or m1.2 in y, and a choice stands only if every pin keeps an
access spot. A cell file gives its gate order and stripe nets (`SEGMENTS`) and a transistor
list written from the function (`DEVICES`), from which the schematic is drawn: LVS then
holds the drawn gate order to the intended topology.

Tie cells drive their output through one device drain (tiehi: pfet, gate held low by a
diode-connected nfet; tielo the mirror), never a rail, and must hold the output within
10 % of the rail while carrying 10 µA at tt and ss. Decaps use a cross-coupled pair (hi at
VPWR, lo at VGND) so no gate sits on a rail; each gate column gives one biased gate
(≥ 3 fF per column, stated in the spec). Liberty rows of ties and decaps carry area,
leakage and pins, no timing.

### Sequential cells

The flop and the latch are static, with clocked feedback and no ratioed keeper, and one
local clock inverter pair each:

- `drvhv_dlxtp_1`: gn = !GATE, g = !gn; a C²MOS input inverter writes m = !D while GATE is
  high; a C²MOS feedback inverter holds m = !s (s = !m) while GATE is low; Q = !m. The two
  clocked stages are split columns (a lane on each side for g and gn fits the row).
- `drvhv_dfrtp_1`: ckb = !CLK, ck = !ckb; master: a C²MOS input inverter writes m1 = !D
  while CLK is low, m2 = !m1, a clocked NAND holds m1 = !(m2 & RESET_B) while CLK is high;
  a transmission gate passes m2 to the slave node s1 while CLK is high; slave: s2 =
  !(s1 & RESET_B), a C²MOS inverter holds s1 = !s2 while CLK is low; Q = !s2. Reset forces s2
  (so Q) at once in either phase, and m1 while CLK is high, so a release with CLK high never
  lets a stale master 1 through. The clocked devices are half columns: with four clocked
  stages, split columns would need a lane below and one above for each clock net, more
  lanes than the row holds. Sized per group: clock inverters 0.69/0.69 (CLK pin capacitance,
  1.45× hvl), clocked master devices small, m2 = !m1 (two gates) and the transmission gate
  (two nfets) strong, the slave's feedback weak, the slave NAND and Q inverter NCH_3C1F0 /
  PCH_5C1F0: CLK → Q 0.677 / 0.913 ns at (0.2 ns, 10 / 50 fF), 0.99 / 0.95× hvl.

Both run through the same checks as every cell, and work at ss, ff and 5 V (no ratio). The
function check drives a stimulus written for each (`tests/cases/<cell>_sequence.yaml`:
reset, load 0/1, hold, asynchronous reset with the clock high; transparent/opaque phases
for the latch) and compares the extracted netlist in ngspice with the Verilog model in
iverilog step by step.

Characterisation (`driverows/characterise/sequential.py`, benches `char/seq.spi`, `seq_point.spi`,
measures `char/seq_edge.meas`, `seq_check.meas`): CLK → Q (rising_edge), RESET_B → Q (clear) and
GATE → Q as 7 × 7 tables; the latch's transparent D → Q as a combinational arc; setup/hold
of D and recovery/removal of RESET_B as 3 × 3 rise/fall constraint tables over the clock's
and the data's transition (0.1/0.4/1.6 ns), and the minimum pulse widths, found by bisection:
nine halvings of the search range (4 ns / 2⁹ = 7.8 ps, the grid the earlier 7-point × 3-round
search used: every constraint came out identical), one process per point, all tasks of a round
at once, each point cached by content hash. Pass = the output ends right and, where it must
move, within 10 % of its delay at a safe offset. All times are 50 % to 50 % (every PWL ramp
is centred on its time). The clock → Q benches space their measured edges 20 ns apart, and
each edge's energy window opens 3 ns before the edge (before the slowest ramp starts) and
closes 20 ns later; the runner requires Q to have settled within 1 % of its rail inside the
window at every point (the old 4.5 ns window closed before Q settled at the largest load:
CLK → Q rise energy fell from 0.444 to 0.382 pJ there). Leakage per input state is measured
after a transient that writes the state (reset, capture D, then the final CLK/GATE and
RESET_B levels; Q is read back to prove the state), held until every internal node has
settled (10 ms, with the time step growing): a bare operating point had left the closed
latch at its metastable midpoint (0.53 mW), and a 1 µs hold still read several times the
settled leakage. Every state of every cell now leaks under 1 nA at tt (test).

### Level shifters

Four cells move signals between the 1.8 V core (LVPWR) and this library's VPWR (3.3 or 5 V). All
of their devices are thick oxide (g5v0d10v5): no terminal of a 1.8 V device could be kept within
its 1.98 V rating next to VPWR without a well of its own, and none is needed. Neither design puts
a pfet at LVPWR, so **there is no LVPWR well and no new row**: the shifters are single-height cells
of the ordinary SITE, with the row's VPWR/VGND rails, its one VPWR nwell and hvi band, and LVPWR as
a pin on li1 (on a track, like a signal; `USE POWER` in the LEF). Why not a third rail or a
double-height site: a pfet at LVPWR inside the row's VPWR nwell loses 53 % of its current to the
body effect at 3.3 V and 83 % at 5 V (measured, tt), and an nwell of its own must keep nwell.8
(2.0 µm, HV nwell to nwell) from the row's: more than the 2.72 µm nwell band allows.

- `drvhv_lsdn_1/_4` (VPWR → LVPWR): an inverter at VPWR, then an all-nfet push-pull output: an
  nfet from LVPWR to X whose gate swings to VPWR (a source follower that still passes the full
  LVPWR level, since VPWR − Vth > LVPWR) and an nfet from X to VGND. Contention-free: the two are
  never on together. _4 buffers A once more and has 7 / 6 output fingers.
- `drvhv_lsup_1/_4` (LVPWR → VPWR): cross-coupled pfets with sized nfet pull-downs; one pull-down
  takes A on its gate, the other has its gate at LVPWR and its source on A (on while A is low,
  off at Vgs = 0 while A is at LVPWR), so nothing runs at LVPWR and LVPWR draws no current. The
  cost: A's driver sinks the n2 node's charge and the contention current when A falls, so A's
  capacitance is 36 / 39 fF (the others: 9.6 / 10.9 fF). It switches down to LVPWR 1.14 V at ss
  (100 °C, VPWR 3.3 V), below the core's ss 1.62 V. _4 has a four-finger output inverter.
- Both edges within 1.5× of each other at tt and ss, 10 and 40 fF × drive (test; the slowest pair
  is 1.47×, lsdn_4 at ss): lsup_1 0.402 / 0.539 ns, lsdn_1 0.135 / 0.159 ns at (0.2 ns, 10 fF), tt.
- Liberty per supply pair: `lib/drvhv__<corner>_lv1v80.lib` (tt and ss in CI; `make corners` adds
  ff, 5 V and LVPWR 1.62 V at ss) holds the shifters, and only them, with `voltage_map (LVPWR)`,
  an LVPWR `pg_pin`, `is_level_shifter`, `level_shifter_type`, each pin's `related_power_pin` its
  own domain's supply with `input_voltage_range` / `output_voltage_range`, and each supply's
  leakage per state; OpenSTA reads it with no warning, Yosys reads it. The arc benches put the
  input and the output at their own domain's levels and count both supplies' energy.
- **Oxide safety check** (`checks/oxide.py`, `make oxide`): every function-check run (every cell)
  and every characterisation run of the shifters records the largest |Vgs|, |Vgd|, |Vds| of each
  device (`driverows/stress.py`: ngspice's `vecmax` over the node voltages, nothing kept), and the
  check fails if one exceeds the kit's rating (1.8 V devices 1.98 V, g5v0d10v5 5.5 V):
  `reports/oxide.md`. Largest at 3.3 V: 3.74 V (the 0.1 ns edges couple past the rail); at 5 V
  (`make corners`): 5.45 V in lsup_1, under 5.5 V. Damage: the up-shifter's output pfet made a
  1.8 V `pfet_01v8` in a copy of its netlist must be listed (test_06).
- **The block across the boundary**: counter8's data and control inputs arrive from the 1.8 V
  domain through drvhv_lsup (the reset on a _4), and each output bit leaves twice, through a
  drvhv_buf_16 at VPWR (q) and through a drvhv_lsdn to the 1.8 V domain (q_lv; the MSB on a _4);
  the clock comes in at VPWR (a clock source on the 3.3 V side: CTS builds its tree from the
  port). LVPWR is a block port: the platform's `global_connect.tcl` joins every shifter's LVPWR
  pin to it and the router wires it like a signal (it carries the up-shifters' gate bias and the
  down-shifters' output current only, no rail), for which its pins are made SIGNAL in the run's
  database (the LEF keeps `USE POWER`) and the net dont_touch (the resizer crashed on pg-pin
  loads). The block's Liberty adds the shifters' tt file (`ADDITIONAL_LIBS`); the shifters are
  dont_use for synthesis (Liberty and the platform's list). Sign-off as before (`reports/block.md`):
  DRC 0 in all three decks, taps, antennas, LVS with LVPWR a port of both netlists, and the
  gate-level simulation checks q and q_lv at every step (the models with `USE_POWER_PINS`,
  which gives the shifters their LVPWR port).

### Schmitt input and tri-state drivers

- `drvhv_schmitt_1`: the classic six-device trigger (two series nfets and two series pfets on A,
  their inner nodes pulled by feedback devices gated by the output y) and an output inverter.
  The feedback nfet sits on VPWR and the feedback pfet on VGND: `driverows.gates` now lets a
  stripe lie on the other row's rail where that row's stripe at its x is on the same rail (its
  li1 runs through it to the rail). No ratio sets a state, so it works at every corner and 5 V.
  Thresholds from a slow transient both ways (`driverows/characterise/schmitt.py`: a DC sweep
  jumps branches where the trigger is bistable): VT+ / VT− 2.115 / 1.330 V at tt, 2.125 / 1.381 V
  at ss (3.3 V); 2.107 / 1.295 V at ff and 3.09 / 2.14, 3.11 / 2.20, 3.06 / 2.09 V at tt/ss/ff 5 V
  (`make corners`). The spec YAML holds a window per threshold and supply and a least
  hysteresis; `checks/hysteresis.py` compares (CI at tt/ss 3.3 V, a damaged window must fail).
  The datasheet shows the transfer curve (`drvhv_schmitt_1.svg`, drawn by `driverows.views`
  from the project's own run, 4.5 kB). Liberty: a library `input_voltage` group per corner
  (vil = VT−, vih = VT+) named on pin A by `input_voltage`, which OpenSTA and Yosys read without a
  warning (Liberty has no Schmitt attribute they know).
- `drvhv_einvp_1` (Z = !A, enable TE active high: the enable that is asserted is the one that
  drives) and `drvhv_ebufn_2` (Z = A, TE_B active low: a bus's drivers default to off, so an
  enable that floats or resets high leaves the line alone): clocked (C²MOS) output stacks with
  the enable devices next to Z. Liberty `three_state` on Z, the data arc with the enable on, and
  the enable's `three_state_enable` (Z → 1 / Z → 0, with transitions) and `three_state_disable`
  (0 → Z / 1 → Z: a 100 kΩ pull moves the released output 10 % of VPWR) tables
  (`driverows/characterise/tristate.py`, `char/tristate.spi`). The Verilog model drives `z`.
  The extracted function check skips the disabled vectors and instead holds the cell disabled
  while an external 1 kΩ driver pulls Z low and high with A at each level (DC operating points):
  Z must follow within 10 % and the cell's VPWR current stay under 1 nA; a copy with the enable
  tied on must fail (test). counter8 runs its qualifier chain through both, each enabled by a
  tie and alone on its net (Yosys's `check -assert` in ORFS refuses a net with two drivers, so a
  shared line is for a hand-built bus); the Schmitt input carries the counter's enable.
- `drvhv_sdfrtp_1` (scan flop, Q <= SCE ? SCD : D, active-low asynchronous RESET_B): the
  flop of drvhv_dfrtp_1 with a scan mux in front (an AOI22 writes dm = !(SCE ? SCD : D), a
  transmission gate passes it to the master while CLK is low; the master's clocked NAND, the
  slave and the reset as in dfrtp_1). A cell must fit the run between two of a block's taps
  (OpenROAD's checkerboard puts an interior row's taps 2 × latchup.2 = 24 µm apart: 22.56 µm,
  47 sites, between them; `arrays.widest_cell`, tested for every cell with a damaged width).
  dfrtp_1's half columns plus a mux would be about 27.8 µm, so the clocked devices share
  columns: the input gate's pfet and the master feedback's nfet (both on ck) are one full
  column, the slave's transmission gate is a split column (ck under the nfet, ckb over the pfet),
  the others are half columns: 43 sites (20.64 µm), the same as dfrtp_1. Getting there needed the
  lane router to look ahead (a forward check that prunes only branches that cannot finish, so
  every existing cell's layout is unchanged: all 53 LEFs identical). CLK → Q 0.695 / 0.833 ns,
  setup 0.805 ns (D, SCD, SCE each have their own tables), hold ≤ 0 at tt.
  Liberty: `ff` with `next_state : "(SCE&SCD)|(!SCE&D)"`, setup/hold of D, SCD and SCE against
  CLK (the scan pins' searches move SCD with SCE high and D at the value SCD does not end on, and
  SCE between D = 0 and SCD = 1, so a wrong select shows), and a `test_cell` group (the flop with
  `next_state : "D"`, `signal_type` test_scan_in / test_scan_enable / test_scan_out on SCD / SCE /
  Q) by which OpenROAD's `scan_replace` knows it. Yosys's `dfflibmap` passes it over (its
  next_state is a mux, not a pin: tested), so synthesis maps flops to dfrtp_1 and the flow swaps
  them. **Scan chain in counter8**: `block/counter8/scan.tcl` (POST_FLOORPLAN_TCL) runs the
  platform's `scan_replace.tcl` (the counter's eight flops become sdfrtp_1; a dont_touch dfrtp_1
  stays plain) and `scan_chain.tcl` (POST_GLOBAL_PLACE_SKIP_IO_TCL) stitches one chain with
  `execute_dft_plan`, ports scan_en_0 / scan_in_0 / scan_out_0, ordered by OpenROAD's DFT from
  the global placement (reports/block.md lists it: cnt[0] → cnt[1] → cnt[3] → … → cnt[2]).
  `checks.block.scan_chains` traces the chains through the routed netlist (damage: one flop's scan
  input tied to its own output is found), and the gate-level simulation shifts a pattern in and
  out through the chain (8 clocks in, the counter shows its four ones; 8 clocks out, the bits
  come out in order) besides the functional checks. Sign-off unchanged: DRC 0/0/0, LVS, margin,
  taps, antennas.

### Monte Carlo

`make mc` (`MC_RUNS=N`, default 30; `checks/mc.py`, `driverows/characterise/montecarlo.py`)
samples every logic cell (45: the combinational cells, the flop, the scan flop, the latch and the
four level shifters) at 3.3 and 5 V with the kit's `.lib mc` section (process variation) and its
mismatch switch on (`MC_MM_SWITCH = 1`; σ of inv_1's threshold 6.9 mV without, 12.1 mV with),
cut to our devices like every deck, on the same extracted netlists. All runs of a cell and
supply are one ngspice process: `setseed 20261216`, then per run `mc_source` (the deck re-read
with new random values) and one transient: the main arc at 0.2 ns input transition into 4 × its
input capacitance (tt Liberty; the worse edge), then the input ramped over 1 µs (the threshold,
where the output crosses half its supply; a ramp because a DC sweep jumps branches on a Schmitt
input, which so gives its VT+). A flop's or latch's main arc is the clock (GATE) → Q edge, which
captures a 1 and then a 0 with sharp edges, and its threshold the clock level at which Q moves
when the clock pin is ramped with D = 1 (the clock inverter's trip point; dfrtp_1 1.369 V at
3.3 V); a level shifter's A and X sit at their own domains (LVPWR 1.8 V), its threshold on A's
scale. The seed and run count are in the deck, so the content-hash cache makes a repeated `make
mc` simulate nothing and the same seed give the same samples (test). Each logic cell's spec YAML
holds `mc_vth_<supply>` (35–65 % of its input's supply; a Schmitt input: its VT+ window) and
`mc_delay_<supply>_ns` (0.5–1.5 × the 30-run mean at the time the row was written); a figure
whose mean ± 3σ leaves its row fails, it is not clipped (a damaged row must fail: test), and
`make mc` fails today on one: the up-shifters' threshold at VPWR 5 V (mean 1.206 V, 67 % of
LVPWR, mean + 3σ 70 %; `reports/unmet.md`). A CI test holds the flop, latch, scan-flop and
shifter decks to the tt Liberty (threshold inside the input's swing, delay within 15 % of the
table at the same point). `reports/mc.md` holds the table and links a small SVG histogram per
cell, supply and figure (`reports/mc/`, drawn from the runs). Benchmark (`farm-bench`, one run,
cache cold: extraction included): 30 runs × 38 cells × 2 supplies in 57 s wall on 8 cores, with a
`make test` running beside it; 30 runs × 45 cells × 2 supplies took 100 s (warm extraction,
`make corners` characterising beside it); target 15 min. A cold run in an empty cache gives a
`reports/mc.md` identical to the committed one (the seed).

**5 V rows.** Every logic cell's spec YAML holds three 5 V rows, next to the same three at 3.3 V:
`mc_vth_5v0` (threshold), `mc_delay_5v0_ns` (main arc at the Monte Carlo point) and
`leakage_5v0_na` (every input state, 1 nA). `make mc` checks the threshold and delay rows under
process and mismatch; `make corners` checks the delay and leakage rows against the tt 5 V Liberty
(`checks.libcheck.supply_rows`: the main arc read off the tables at 0.2 ns and 4 × the input's
capacitance), as CI checks the 3.3 V rows against the tt 3.3 V Liberty (test_07, with a damaged
row of each kind, and a damaged 5 V file for the corners check). Every logic cell's datasheet ends
with the two supplies side by side (`views.supply_section`: worst delay at tt / ss / ff, the worst
state's leakage, the Monte Carlo threshold and delay, mean ± σ, at 3.3 V and at 5 V); `make views`
writes it, for the inverters' and buffers' hand-written datasheets too, and a test holds every
datasheet to it.

`make corners` (outside CI) writes ff 3.3 V, tt/ss/ff 5 V and the level shifters' other supply
pairs (ss with LVPWR 1.62 V, ff, 5 V) and checks them as CI checks the 3.3 V files:
`python -m checks.libcheck --corners …` (OpenSTA reads each without a warning and times every
logic cell, Yosys reads it, the library policy holds, no state leaks more than 1 nA at tt), the
extracted function check at ff and at 5 V, the oxide check at 5 V and at LVPWR 1.62 V, and the
Schmitt windows at ff and 5 V. The committed files of these corners were written before the
one-process constraint search and its 40 ps step cap: their constraint and pulse-width
entries are the ten-process search's at a 20 ps step (at tt and ss 3.3 V the two agree within one
search step); `make corners` rewrites them with the current search. `make library-page` writes `docs/library.md`, every cell on one
page (function, area, drive, worst delay at tt/ss/ff × 3.3/5 V, Monte Carlo spread, leakage)
from the Liberty files, the spec YAML and `reports/mc.yaml`; a test holds it equal to a fresh
page.

### Breadth

Seventeen more gates on the same gate columns, each written as a generator file with its
transistor list (`DEVICES`, from the function) and its gate order (`SEGMENTS`), so LVS holds one
to the other: `and2_1/_2/_4`, `or2_1/_2/_4` (a NAND2 / NOR2 stage and an output inverter of
1 / 2 / 4 fingers), `and3_1`, `or3_1`, `nor3_1` (one pfet stack, not duplicated), `nor2_4` (four
A–B stacks), `a21o_1`, `o21a_1` (the AOI21 / OAI21 stage and an inverter), `a22oi_1`, `o22ai_1`,
`xor2_1`, `xnor2_1` (small input inverters and an AOI22) and `mux2i_1` (a small select inverter
and drvhv_mux2_1's AOI22 core: picked over a2bb2oi_1 because it is the inverting mux a synthesis
tool maps most, and it shares mux2's proven core). Every one is DRC clean in the three decks
between taps and in the abutment array, LVS-matched, margin-clean, passes the extracted function
check at tt and ss, is characterised at the CI corners (and via `make corners` at the others),
carries its Monte Carlo rows, states the worst-edge ratio its topology gives (tested), and sits
in counter8 on a chain of its own from the tie cells (routed and signed off).

The third release adds 24 cells (77 in all), with the same checks, rows and block use (a third
qualifier chain in counter8, every cell kept by name; the flops and the latch on the block clock):

- `nand2_8` (eight A–B stacks), `mux2_4` (mux2's core and a four-finger output inverter),
  `xor2_2` / `xnor2_2` (the other's AOI22 core and a two-finger inverter, so A and B see the small
  core), `mux4_1` (two AOI22s on S0 and an output AOI22 on S1; the AOI22 outputs sit at different
  x in the two rows and need the lane in the nfet-pfet gap, so the output AOI22 sits between the
  two it selects from and m0 reaches an li1 column at the right end on two lanes), `ha_1` (NOR2,
  AOI21 for SUM, NAND2 + inverter for COUT), `fa_1` (the mirror adder's carry stage for COUT; SUM
  from a propagate signal and a multiplexer: xn = !(A ^ B), p, pb and SUM = !(p & CIN | pb & !CIN).
  The mirror adder's sum stage needs seven lanes side by side where it meets the carry, one more
  than a row holds: tried, refused by the router). Each spec states its worst-edge ratio to the
  inverter of its drive (fa_1 4.8, mux4_1 4.3, mux2_4 4.2, xor2_2 3.1, ha_1 2.5, nand2_8 1.6).
- Sequential: `dfrtp_4` and `dfxtp_1` (no reset) on sdfrtp_1's master-slave (input inverter and
  transmission gate, clocked NAND or inverter feedback, clocked devices sharing columns): 40 and 31
  sites, so the strong flop is smaller than dfrtp_1 (43), and Yosys's `dfflibmap`, which takes the
  smallest flop that fits, now maps an async-reset register onto dfrtp_4 (tested; counter8's flops
  are dfrtp_4 before scan insertion swaps them); the master-slave's slave stage is one helper,
  `gates.slave_parts`, for all five flops; `dfrbp_1` (the same with Q_N = s2
  through a small inverter and an output inverter: Liberty `pin (Q_N)` with its own CLK →
  Q_N edge tables and RESET_B → Q_N as `preset`, the reset raising it); `dfstp_1` (the reset's
  NANDs turned into NORs on st = !SET_B: Liberty `preset : "!SET_B"`, SET_B → Q `preset`,
  recovery/removal and the SET_B pulse width); `dlxtn_1` (dlxtp_1 with the enable's
  polarity turned: transparent while GATE_N is low; Liberty `enable : "!GATE_N"`, GATE_N → Q
  `falling_edge`, setup/hold against its rising edge). The characterisation derives their benches
  from the flop's and latch's (`sequential.benches`: a flop without reset starts each bench with a
  clock pulse capturing 0; an inverted latch's enable levels turned over), as does the Monte Carlo
  deck. dfxtp_1's stimulus declares its first step unknown (`unknown_steps: 1`: before any edge
  the model holds x); the function check requires the model to give x exactly there (damage:
  declaring a defined step unknown is reported). `dlygate4`: four inverters of L = 1.0 µm devices,
  1.17 ns at tt and 1.50 ns at ss (spec rows `delay_tt_ns` / `delay_ss_ns`, tested), dont_use.
- Clock tree: `clkinv_1…16` (the inverter's devices: Wp/Wn 1.77/0.69 already balances its edges)
  and `clkbuf_1…16` (an input inverter of one nfet and two PCH_3C1F0 pfets, threshold 1.65 V,
  half the supply, and the balanced output inverter; the plain buf_* with its 1.58 V input
  threshold skews rise and fall by up to 10 %). Rise and fall delays and transitions within 5 %
  at the stated clock point, 0.2 ns input transition and 20 fF × drive (worst 3.5 %, clkbuf_4;
  tested, and drvhv_buf_2 fails the same test). Over 0.1–0.4 ns and 10–50 fF × drive they spread
  further (clkinv up to 7 % at 0.1 ns, clkbuf_4/8/16 up to 8 % at 0.1 ns and 10 fF × drive).
  The platform lists clkbuf_2/4/8/16 in `CTS_BUF_LIST` (and `CTS_BUF_CELL`), and every clock cell
  in `DONT_USE_CELLS` so logic never takes them; OpenROAD's CTS still builds the tree from the
  list (counter8: three clkbuf_8, gcd: five clkbuf_8 and two clkbuf_2).
- Synthesis: `platform/drvhv/cells_adders.v` (ORFS's `ADDER_MAP_FILE`) maps Yosys's extracted full
  adders onto fa_1, or ha_1 where an input is a constant 0 (an 8-bit adder: 7 fa_1 + 1 ha_1,
  872 µm², against 44 gates and 977 µm² without the map; tested). Multiplexers need no map: ABC
  takes mux2_1 / mux2i_1 / mux4_1 from the Liberty by function. **gcd** at the same 20 ns clock
  went from 392 logic cells and 15177 µm² to 337 and 13560 µm² (−10.7 %): dfxtp_1 for its 35
  flops (they had been dfrtp_1 with a tied reset), 9 fa_1 and 14 ha_1, 32 mux2i_1, clkbuf in its
  clock tree; sign-off clean (reports/block.md, reports/block_gcd.md; tested against the before
  figures).

In the kit comparison (`reports/kit_compare.md`), 15 second- and third-release cells with an
hvl counterpart (and2, and3, or2, or3, nor3, a21o, o21a, a22oi, o22ai, xor2, xnor2, mux4, dfxtp,
sdfrtp, dfstp) stand in a table of their own: geomean area 1.72×, worst delay 0.91× / 0.89× at
10 / 50 fF, internal energy 1.64×, input capacitance 1.41×, leakage 0.18× (the 17 first-release
cells keep the kit comparison's targets and figures). dfrbp_1 is left out: hvl books its clock energy on Q
and Q_N apart (Q's share negative), so its per-arc energy has nothing to stand beside ours.

IO pins of a routed block are metal: the platform's KLayout layer map writes each DEF pin on its
layer's drawing datatype as well as the pin datatype (Magic reads ports from the pin datatype).
With pins on the pin datatype only, a router's short met3 stub at a pin looked like a lone
0.16 µm² island to the DRC decks (m3.6, five in counter8 with the second-release gates), and
the pin's metal was missing from the mask.

Tap rule: runs of cells between two `drvhv_tap` at most 2 × `latchup.2` (relaxed 12 µm) =
24 µm, and every row starts and ends with a `drvhv_tap` (it is also the end cap: it keeps the
nwell's row-end edge `hvdifftap.19` from the n-tap). The abutment array follows the same rule;
pairs wider than 24 µm (which a placed row can never hold side by side) are listed in
`build/test/abutment_skipped.txt`.

## Row template

Rails: met1 VPWR/VGND 0.48 µm wide, centred on the top/bottom edge, shared by flipped rows.
nwell and hvi span the whole width; nwell from `nwell_bottom` (3.20 µm) to 15 nm past the
VPWR edge, hvi from the VGND edge to the same height, so a row and its mirror merge them.
Every cell (tap and fill included) draws the hvntm band (HV n+ tip implant) full width from
`hvntm.6a` above the p-tap to `hvntm.3` above the nfet band, so hvntm never forms a narrow
island or gap between cells. Bands, in µm: p-tap 0.355–0.805, hvntm 1.02–2.935, nfet diff
1.235–2.72, nwell ≥ 3.20, pfet diff 3.57–5.565, n-tap 4.755–5.565.
p/n implants are full-width bands that stop `nsd.2/2` short of the rail edges, so a cell's
band never meets an offset band of the same implant in the next row. Diffusion keeps
`max(hvdifftap.15b, hvdifftap.15a, difftap.3)/2` and `hvdifftap.22` from the side edges.

## Checks (strict from day one)

The kit's HV checks are weaker than the SkyWater spec (see the rule table's sources), so
every test layout runs three decks, each must report 0:

- Magic `drc(full)` (fresh process);
- the kit's `sky130A_mr.drc` with `feol`, `beol`, `offgrid`, `floating_met` on;
- the kit's `sky130A.lydrc`, whose hvdifftap/hvpoly rules are behind a hard-coded
  `FEOL = false`: the harness makes a run-time copy with FEOL on under `$TMPDIR/driverows-$UID/<checkout hash>/`,
  outside the repository.

The between-taps layouts (cells and primitives) run as one batch: `checks/drc.py` places each
in one GDS under one top cell, 20 µm apart (wider than the farthest-reaching rule, Magic's
15 µm latch-up distance), runs each deck once on it, and gives every marker (Magic's merged
`drc listall why` boxes, converted with `cif scale out`; the lyrdb items, mapped through their
cell's instances) to the layout whose box, grown by 10 µm, holds it. A marker on no layout is
an error of "batch". Magic checks the batch flattened (`flatten`, 3.5 s for the 125 layouts against
3.1 s on the hierarchy): on a hierarchy `drc listall why` also lists every subcell checked alone,
in that subcell's own coordinates, so a met1 sliver inside drvhv_nand2_1 placed third was counted
on the layout at the batch origin, together with latch-up errors of cells seen without their taps
(`test_05h_drc_attribution`: that damage lands on its own layout in all three decks, with the
markers of the layout checked alone). The abutment slices stay hierarchical (flat, one slice took
Magic 611 s). The abutment array is cut at taps into eight slices (`arrays.abutment_slices`:
every neighbouring pair of the sequence stands in one slice, each slice starts and ends with a
tap; tested), each checked alone beside the batch: Magic's full DRC on the one long strip of 75
cells ran past 13 minutes, the eight slices together take a few. Magic asks `drc listall why`
only when `drc list count total` is not 0: listing checks the whole hierarchy again, 55 s of a
slice's 140 s when there is nothing to list (drvhv__abutment_array_1 alone on one core,
2026-12-17: 141 s before, 78 s after; a count with no box listed is a marker of its own, so a nonzero count still fails).
Re-slicing does not help further: in 16 slices each took Magic 88 s, mr 16.4 s, lydrc 43.7 s
(mr is linear in area; Magic and lydrc pay a fixed cost per run). Every check refuses a
missing, unreadable, empty, corrupt or shapeless GDS with one line and exit 2
(`checks/gds_input.py`). A deck that cannot run is exit 2 with one line naming the tool or file,
never a pass and never exit 1 (violations): magic or klayout missing from PATH (checked before any
deck), a tool exiting non-zero, a Magic log without its count, scale or end line or with a result
line it cannot read, a KLayout report that is missing, empty, truncated, without its `<items>`
section (before, the real report of a hole in hvi with its items removed read as 0 markers) or
with a value KLayout cannot parse; a `--report` path that cannot be written is refused before the
decks run. `test_05h_drc_attribution` runs each case with stand-in tools first on PATH.

LVS is netgen on a fresh-process Magic extraction against xschem's batch netlist
(`set lvs_netlist 1`). Tap and fill cells hold no devices, where netgen reports
"no elements"; for them the verdict is equal port lists.

A cell has one pin order, its Verilog module's: outputs, inputs, then VPWR, further supplies
(LVPWR), VGND, VPB, VNB. The symbol lists its pins so (hence the `.subckt` line xschem writes),
Magic numbers the layout's port labels so before `ext2spice`, and the Liberty writes its pin groups
so (outputs, then inputs; the `pg_pin` groups, ahead of them as in the kit's files, in the same
supply order). netgen pairs pins by name, so LVS itself compares both `.subckt` lines with the
Verilog order and fails naming the cell and both orders: a copy of a schematic or extracted
netlist with two ports swapped (A/Y on inv_1, VPWR/VGND on nand2_1, D/CLK on dfrtp_1) matches in
netgen, passes DRC, the margin checker and the function check (which connects by name), and fails
LVS alone (`python -m checks.lvs CELL --schematic|--extracted NETLIST` checks a given netlist).

W, L and fingers: the kit's netgen setup gives the g5v0d10v5 FETs `tolerance {w 0.01} {l 0.01}`
but adds parallel fingers' W and compares the sums, so one of inv_16's sixteen fingers 0.10 µm
wider (14 % on that finger) matched. LVS runs netgen with a run-time copy of the kit's setup
(in the scratch folder, outside the repository) that disables parallel combination of those two
FETs, on a copy of the schematic netlist with each `m=N` instance written as N fingers (Magic
extracts every finger as its own device): netgen pairs the fingers itself and holds each to the
kit's 1 % on W and L. We chose netgen's own property handling over a comparison of ours after
netgen's match because netgen's report does not give the device pairing of matching circuits
(a per-model list of widths would lose which device a finger belongs to) and because it keeps
the kit's one tolerance for W and L. `tests/test_05f_lvs_owns_devices_and_pins.py` holds each
side: in the schematic W or L ×1.011 / ×0.989 fail, ×1.009 / ×0.991 pass; one of inv_16's
fingers ±1.1 % fails, ±0.9 % passes; in the layout (inv_1 between taps, clean in all three
decks and the margin checker) W 0.69 → 0.70 µm and L 0.50 → 0.51 µm fail, 0.695 µm and 0.505 µm
pass. Every gate side faces its cut column exactly licon.11's relaxed 0.075 µm away, so the L copy
draws the gate 10 nm longer on the drain side and moves that cut column and the diffusion's end
10 nm out with it (the gate widened alone is a licon.11 margin item). No one-finger
W change in a multi-finger strip is DRC-clean (its step sits 0.32 µm between two gates, where
poly.7 wants 0.25 µm of overhang and poly.4 0.075 µm to the next gate); the test's 10 nm notch
under one of inv_16's gates fails LVS and DRC both. A netgen that exits non-zero, or leaves no
report or one without its final result, is an error (exit 2), never a mismatch.

### Gates and their limits (`docs/gates.yaml`)

Every comparison that decides pass or fail is a row of `docs/gates.yaml`: the functions that hold
it, its limit, where our specification states the limit (a spec YAML row, a rule of
`tech/rules.yaml`, a named constant), its kinds (entry kind, term of the verdict, device class,
layer, deck, corner) with the sides each has, and the tests that hold it. At f521c52 it lists 83
gates, 265 kinds, 328 kind-sides (counted from the file). `tests/test_00_gates.py` scans `checks/` and
`driverows/characterise/` and fails on a function that compares a value with a limit-like name
and is in no row (or in `not_gates` with its reason), and collects the named tests: each kind and
side must have a case just past the limit that fails (`<kind>-<side>-past`) and one just inside
that passes (`-inside`), and a gate over several items (corners, cells, pins, layers, decks,
devices) one where a single item fails among good ones (`-one_bad`). The cases move the measured
value across the limit read from the product (×1.105 / ×1.095 for the 10 % recheck, 2.968 /
2.972 V for the 90 % swing at 3.3 V, 5.501 / 5.499 V for the g5v0d10v5 rating, ±0.01 µm for a
tap distance, ×1.002 / ×0.998 of each layer's antenna ratio) and assert the limit equals the
value our specification states; they live in `test_05d_check_gate_limits`, `test_07e_liberty_gate_limits`,
`test_07f_audit_gate_limits`, `test_08d_spec_gate_limits` and `test_10d_block_gate_limits`, on
synthetic inputs and damaged copies, never on changed cells.

At f521c52 the same file lists 58 worst, least or greatest values that a check judges, a report quotes or the
Liberty holds (`extremes`): `tests/test_00_extremes.py` computes each on unequal inputs in both
orders, and applies `tests/faults/minmax_<name>.patch` (min and max exchanged in that one place)
to a copy of the tree, where the same case must fail on its assertion. The scan fails on a
min / max in `checks/`, `driverows/characterise/`, `views.py`, `stress.py` or `libpage.py` that
is neither an extreme nor in `not_extremes` (drawing sizes, simulation windows, damage builders).

## Landing check (`make test`, `.ci/run`)

Every landing rebuilds every cell from source and runs, in `tests/` order: the rule table and
row; the primitives; every view of every cell, the committed LEF against the LEF regenerated
from the layout (compared with the file in git `HEAD`, since `make` rewrites `design/*.lef`),
and the LEF-versus-layout check; the three DRC decks on every cell between taps and on the
abutment array; LVS; the margin checker; extracted function checks at tt and ss; the damage
suite; Liberty tt/ss regenerated and equal to the committed files, one arc per cell
re-simulated within 10 % (the clock/gate → Q edge for the flop and latch), OpenSTA and Yosys on the Liberty; the routed block with its DRC,
LVS, margin, GLS and STA; the XOR against the kit. Heavy corners (ff, 5 V) stay behind
`make corners`. Times: `reports/ci-times.md` (`make ci-times`); figures not met yet:
`reports/unmet.md`.

The heavy stages (DRC, LVS, margin, function and static checks, characterisation, the
counter8 and gcd flows with their sign-off, the XOR against the kit) start together as soon as
pytest has collected the tests that use them, each in a thread of its own
(`tests/conftest.py`, `STAGES`); a test waits for its stage's results. Every tool process
any of them starts draws on one budget of cores (`driverows.tools.cores()`: `DRIVEROWS_JOBS`,
else the CPUs the process may use; a tool holds its tokens while it runs, requests are served
in order, an ORFS flow holds 2 and runs with `NUM_CORES=2`, the stages with a process pool of
their own, margin and XOR, hold the whole budget while they run). A test reads the budget's
high-water mark after all stages: never more than the budget. The stage table gives each
stage's own wall time (they overlap), then `collection` and each test module's time, so every
second of pytest is in a named row.

Characterisation runs every simulator process of a run through one pool (`runner.SimPool`:
as many workers as the CPUs this process may use, `DRIVEROWS_JOBS` overrides); one waiting
thread per (corner, cell) submits to it, so nothing nests and at most that many simulators
run at once (a test reads the pool's high-water mark). Jobs carry a priority: the flop's and
latch's search rounds go first, since each round waits for the one before. Tables run one
process per input-transition row. The corners of one cell run side by side, so the
extraction behind them is done once per layout under a lock (`runner.netlist`): two
extractions into one folder at once gave a half-written netlist, a new content hash and
wrong tables.

**LEF versus layout** (`checks/lef_layout.py`): parses the LEF text (not the writer's data) and
requires every PIN RECT to lie on a drawn shape of its layer that carries the pin's label in the
GDS, every labelled net to be a LEF pin, SIZE to be the prBoundary, and every drawn li1 and met1
shape not under a PIN RECT of its layer to lie under an OBS RECT of that layer.

**XOR against the kit** (`checks/xor_kit.py`, KLayout's `klayout.db`): every GDS under
`$PDK_ROOT` whose path names `sky130_fd_sc_*` is read (here sky130_fd_sc_hd, sky130_fd_sc_hdll
and one loose hd cell: 771 cells); each of our cells' diff, poly and met1 is XORed with each
kit cell after aligning the lower-left corner of the three layers, in R0, MX, MY and R180. A
pair is a copy when any layer holding shapes XORs to nothing; any copy fails the check.
`reports/xor_kit.md` lists each cell's closest kit cell and its XOR area. The test proves the
check can fail: the kit's nand2_1, flattened, and again moved and mirrored, is found as a copy.

**Damage suite** (`tests/test_06_damage.py`, damaged copies from `checks/damage.py`, all in a
temporary folder; the test hashes the sources before and after):

| damage | copy of | caught by |
|---|---|---|
| nwell 0.01 µm inside `hvdifftap.20` of the p-tap | tap between taps | DRC (lydrc only: Magic checks 0.13 µm there) |
| hvi removed over the n-tap | tap between taps | DRC (mr and lydrc) |
| every contact of node n4 deleted (its last contact gone) | drvhv_dfrtp_1 | LVS |
| S and A0 labels swapped | drvhv_mux2_1 | extracted function check |
| inner node p1's met1 lane cut | drvhv_aoi21_1 | LVS |
| pin A moved one li1 track off its shape | drvhv_nand2_1.lef | LEF versus layout |
| OBS section deleted | drvhv_aoi21_1.lef | LEF versus layout |
| cell_rise of inv_1 halved | tt Liberty | Liberty versus simulation (10 %) |
| A and Y swapped in the `.subckt` line | drvhv_inv_1's schematic netlist | LVS (pin order) |
| one of sixteen nfet fingers 1.1 % wider | drvhv_inv_16's schematic netlist | LVS (each finger's W) |
| nfet diffusion 10 nm wider (W 0.69 → 0.70 µm) | drvhv_inv_1 between taps | LVS (W past 1 %; DRC-clean) |

Check-specific damage sits beside its check: buf_16 with one drain cut deleted (margin lists
it while LVS matches), buf_2 with A and X swapped (function), a met1 edge at the deck minimum
(margin).

## Extracted function check

`checks/function.py` (`make function`): Magic extraction with parasitic caps (fresh process),
ngspice 45 at tt (25 °C) and ss (100 °C), 3.3 V, every input combination held 20 ns with
0.1 ns edges and 10 fF per output, against the cell's `.v` run in iverilog on the same
vectors; outputs must reach ≥ 90 % / ≤ 10 % of VPWR. A copy of buf_2 with A and X labels
swapped fails it (test). Damage: buf_16 with one output-drain cut deleted is listed by the
margin checker while LVS still matches.

## Characterisation and Liberty

Our own ngspice 45 runs on the Magic-extracted netlists with parasitic caps
(`driverows/characterise/`), with the testbench, the measure file and the spec kept apart as
in the tutorial's cicsim flow:

| file | what |
|---|---|
| `char/comb_arc.spi`, `comb_arc_point.spi` | testbench of one combinational arc: the loads of one input transition (a table row) in one ngspice process, each point writing its own raw file |
| `char/comb_arc.meas` | the measures, applied to the kept raw files afterwards, with the output's settling time (it must fall inside the energy window: the input falls 20 ns after it rises, long enough for a single series pull-up at ss, 3.2 ns edges and 160 fF to come within 1 % of its rail) |
| `char/static_cap.spi` | input capacitance (charge over a slow ramp) of every pin: one copy of the cell per pin, each on its own supply, the only copies in a 10 ns transient |
| `char/static.spi`, `static_leak_op.spi`, `static_leak_tran.spi` | leakage of every input state, one copy per state on its own supply: at the operating point (combinational), or in the state-writing transient (sequential); run beside the capacitance deck (mux4_1 at tt: 61 s as one deck before, 8.3 s as two) |
| `char/seq.spi`, `seq_point.spi`, `seq_edge.meas` | flop and latch edge arcs (CLK/GATE → Q tables), one process per table row |
| `char/seq_search.spi`, `seq_check.meas` | one constraint entry or pulse width, its whole bisection in one ngspice process: the run at the safe end, then every round (`alterparam`, `reset`, `tran`, the measures on the in-memory vectors, the pass test of `sequential._passes` as a control-language expression), one `ROUND` line per run and `RESULT lo hi ref`; Python replays the bisection from the printed verdicts and refuses a log that disagrees, lacks a result or fails at the safe end |
| `char/axes.yaml` | 7 × 7 axes: input transition 0.05–3.2 ns (20–80 %), load 2–160 fF × drive |
| `char/corners.yaml` | corners: tt_025C_3v30 and ss_100C_3v30 (CI), ff_n40C_3v30 and tt/ss/ff 5 V (`make corners`) |
| `design/DRVHV_SKY130A/<cell>.yaml` | the cell's spec (min/typ/max), checked before any run |

**Constraint searches and the step cap** (measured in a clone of main at 94d1ae0,
`DRIVEROWS_JOBS=3`, an 8-core machine shared with other runs): one process per search instead
of ten (the safe end and 9 rounds each its own process, plus a measure process per round) made
dfrtp_1 + dlxtp_1 at tt, cold, 970 → 126 benches and 167–178 s → 109 s wall at the same 20 ps
step; with ngspice's 20 ps step cap the 938 constraint and pulse-width entries of the eight flops
and latches at tt and ss came out 935 identical to the tables of 94d1ae0 and 3 one step (7.8 ps)
away (the old decks rounded each point to 4 decimals in ns). The search decks alone then take a
step cap (`sequential.SEARCH_TMAX_NS`), chosen as the largest that moves no entry by more than
one search step (all 938 searches, cold at each cap):

| cap | identical | one step | two steps | wall (938 searches, 3 workers) | CPU |
|---|---|---|---|---|---|
| 20 ps (ngspice's default for `tran 0.02n`) | 935 | 3 | 0 | 787 s | 2334 s |
| 30 ps | 900 | 38 | 0 | 684 s | 2037 s |
| **40 ps (used)** | 840 | 98 | 0 | 557 s | 1663 s |
| 50 ps | 793 | 144 | 1 | 554 s | 1625 s |

Arc and edge tables keep 20 ps: there a 50 ps cap moved transitions 17–30 %. The Liberty files
were regenerated with the 40 ps searches (the 98 entries moved by one step, 80 of them one step
smaller); `tests/test_09b_search_one_process.py` holds a fresh one-process search of dfrtp_1's
setup, hold, recovery, removal and pulse widths at tt and ss to the committed tables within one
step, counts one ngspice process per search, and refuses damaged logs.

**Models.** Loading the kit's whole `combined/sky130.lib.spice` cost 3.2–3.9 s per ngspice
process, more than most simulations. `characterise/models.py` cuts it at run time: one `.lib`
section (tt, ss, ff, …) with its `.include` tree flattened, every `.param` kept, only the
`.subckt` blocks of `sky130_fd_pr__nfet_g5v0d10v5` / `pfet_g5v0d10v5` (which carry their own
binned models), no other model card. The file lives in the cache, outside the repository,
named by the SHA-256 of the kit files it came from, and its content is in every run's cache
key; it loads in about 0.1 s. A test holds it to the full library on a sample of arcs and
points at each CI corner (identical measured values), and shows the comparison tells tt
from ss.

A run is skipped when the SHA-256 of what it reads (netlist, bench text with axes, corner and
supply, the model file, the ngspice version) is unchanged; results and raw files live in
`$DRIVEROWS_CACHE` (default `~/.cache/driverows`), outside git. `make liberty NO_RUN=1` redoes
only the measurements from kept raw files, `NO_SHA=1` forces the simulations. Parallel fingers
of the extraction are merged into one instance with m = n and the mean ad/as/pd/ps (exact:
the same delays to 7 digits on inv_16); parasitic caps are kept.

Liberty: `lib/drvhv__<corner>.lib`, NLDM 7 × 7 cell_rise/fall, rise/fall_transition and
rise/fall internal energy per arc (output rise: supply energy minus C·V² handed to the load),
input capacitance per edge, leakage per state, max_transition = the last input-transition axis
value (3.2 ns) and max_capacitance per output pin from its own tables (below), thresholds 50 %
delay / 20–80 % slew, areas equal to the LEF. What each entry means in every input state is in
"Liberty in every input state" below. Checks in `make test`:
tt and ss regenerated and equal to the committed files at 3 significant digits; OpenSTA
reads them without a warning and times a path through every cell; Yosys `read_liberty` and
`dfflibmap -liberty` accept them, and `abc -liberty` — which maps only onto libraries of
three or more gate classes — parses them and stops at that verdict until the logic-cells
issue adds NAND/NOR (the test then requires a full mapping); one arc per cell re-simulated
fresh within 10 % of the table, and for the flop and latch also the setup and hold of D at the
middle of the constraint table, searched afresh, within 10 % or one search step (7.8 ps),
whichever is larger (a setup table ×10 fails it, +1 ps does not); the same arc at reltol 1e-6
vs the default 1e-3 in `reports/reltol.md`. Energy: every table point's window closes after
the output has settled (a 6 ns hold is refused: test), and the supply energy of an output
rise (internal + C·V²) never falls as the load rises. Internal energy alone may fall with load
at slow inputs, and does in correct data (inv_1 at 3.2 ns: 0.222 → 0.119 pJ from 2 to 160 fF):
a heavier output moves later, so less short-circuit current flows while the input ramps.
`python bench/char_bench.py` (`make char-bench`) times the whole library per corner, cold, on
2 and 8 CPUs, into `reports/char_bench.md`. Peer characteriser: `make peer-bench`
runs CharLib 1.0.0 (PyPI; lctime is refused by PyPI) from its own venv (`make peer-venv` ->
build/peer-venv, pins in `bench/peer-requirements.txt`) on drvhv_inv_1 at tt_025C_3v30 with the
same extracted netlist, models, axes and thresholds, next to a fresh run of ours, and writes
`reports/char_peer.md` (run at bbfaddb, 2026-12-17): delays within 0.36 % and transitions within
0.84 % at every one of the 49 points (mean under 0.03 %); CharLib took 704.7 s, ours 4.3 s (164x:
one model load per transient there, our cut model file and one process per table row here).
Both run one ngspice thread: ours by the line in every deck, CharLib's libngspice by the same line
appended to its run-time `.spiceinit` (ngspice ignores OMP_NUM_THREADS, which the report before
this run named as the setting).
`bench/peer_charlib.py` runs CharLib's own `charlib run` with two shims around PyPI PySpice 1.5
(`.meas` results read from ngspice's output, as CharLib's git-only PySpice fork does; one forked
libngspice state per simulation, since repeated loads in one instance grow slower each time); a
run-time wrapper ties VPB/VNB to the rails, which CharLib would otherwise float.

**Liberty in every input state** (`checks/liberty_rules.py`, `tests/test_07c_liberty_states.py`):

- *Non-unate arcs, per state.* `combinational.arcs` finds, from the function alone, every
  assignment of the other inputs under which an input moves an output. An input that moves it
  both ways (the selects of mux2_1, mux2_4, mux2i_1 and mux4_1; both inputs of xor2/xnor2 _1 and
  _2; ha_1's and fa_1's inputs to SUM) is characterised in every such state (mux4_1: 16 per
  select; fa_1: 4 per input) and written as one timing group per state with `when`, `sdf_cond`
  and that state's own timing_sense, one internal_power group per state with its `when`, and a
  default group (timing_sense non_unate) holding, entry by entry, the slowest state's delay and
  transition (`runner.worst_table`). OpenSTA uses every group: the slowest for setup, the fastest
  state for hold. **A reader that ignores `when` sees the default group only: pessimistic for
  setup, but optimistic for hold** (its smallest delay is the slowest state's): sign off hold with
  a reader that honours `when`, as OpenSTA does. These arcs have no internal_power group without
  `when` (a tool would add it to the states'). A unate input with more than one sensitising state
  (a22oi_1's A1 with B1/B2 in three states) is still measured in its first state only.
- *Constraints, worst data pattern.* Every setup/hold (D, and the scan flop's SCD and SCE) and
  recovery/removal (RESET_B, SET_B) is searched in every data pattern that can reach it
  (`sequential.check_patterns`): sdfrtp_1's D and SCD checks with the other data pin at 0 and
  at 1; SCE's with (D, SCD) = (0, 1) and (1, 0), so the mux output moves each way; recovery and
  removal with every (D, SCD, SCE) that selects the 1 the flop must capture. A flop or latch
  without scan has D alone (recovery/removal: D = 1 for the reset, D = 0 for the set; the other
  level cannot show a late release). Each entry is the largest over the patterns; where there
  is more than one, a Liberty comment names the pattern of every entry and the datasheet lists
  the patterns searched and the worst at the sharpest edges. Not searched: the level Q holds
  before the checked edge (each check's bench sets its own).
- *Clock, reset and latch energy.* Every flop and latch books its clock pin's own energy (1-D
  over the pin's transition; the larger of Q = 0 and Q = 1, D = Q, so Q never moves): the
  opening edge `when` the next state equals Q (an edge that moves Q is in the clock → Q arc's
  window, so it is not counted twice), the closing edge always. RESET_B → Q (fall), RESET_B →
  Q_N (rise), SET_B → Q (rise) and the latch's D → Q have internal_power; the clear and preset
  benches hold CLK high, the costlier state (at CLK low the clear costs 0.57× and the preset
  0.73×: reports/liberty_states.md), and those groups carry no `when`. Every energy window
  (arcs, edges, the clock pin) must close after the last node has settled: the charge of its
  last 1 ns may be at most 0.5 % of the window's (or 0.2 fC, above the ±0.08 fC per ns that
  ngspice's integral wanders by in a settled stretch), else the run refuses the table.
- *Capacitance per edge.* The charge of the rising ramp and of the falling ramp apart:
  `capacitance` (the mean) alone where they agree within 2 % of the mean, else `capacitance`
  (the larger), `rise_capacitance` and `fall_capacitance`.
- *Limits the tables obey.* Per output pin, max_capacitance is the load at which the first row
  of any of its transition tables (every arc and state, a three-state enable's included) reaches
  the file's max_transition (3.2 ns), linear between the two loads either side and rounded down;
  the largest table load where none does. Tie outputs: transients of the output charging a load
  from the other rail at 0.25–1 × the output-resistance estimate, interpolated to the load it
  charges 20–80 % in 3.2 ns.
- *Checks.* `checks.liberty_rules` (`python -m checks.liberty_rules lib/*.lib`: exit 1 on a
  problem, 2 on a file it cannot read) on all 13 committed files: every non-unate state present
  with its sense and power, the default the slowest state; every clock pin's energy and every arc
  into Q's; no transition above max_transition at or below max_capacitance; and at the CI corners
  against the fresh run: every constraint entry the worst pattern, every per-edge capacitance.
  Each rule fails on a damaged copy (an arc from one state only, one table from the faster state,
  the best pattern, a flop without CLK power, rise and fall capacitance swapped, max_capacitance
  one table step too large), and the gates are held on both sides of their limits.
- *Re-measured independently.* `python bench/state_figures.py` (its own Magic extraction, decks,
  measures and Liberty reader; the kit's full model library) -> `reports/liberty_states.md`:
  at f3a58c3 every state group of mux2_1 S, xor2_1 A, mux4_1 S0 and fa_1 A→SUM within 0.7 % (96
  figures), sdfrtp_1 SCE setup 0.7725 ns for D=1 SCD=0 against 0.7734 in the Liberty (the old file
  held 0.336, the other pattern's), dfrtp_1 clock-pin energy within 0.2 % of the worse state, the
  ties' 20–80 % charge of their max_capacitance 3.199 ns, and nor2_1 / nor3_1 at ss at most
  3.19 ns at theirs.

**Independent audit** (`checks/libaudit/`, `make liberty-audit`, `tests/test_07d_liberty_audit.py`).
A second, separate reading of the committed files: `python -m checks.libaudit LIB ... [--report
reports/liberty_audit.md]` re-simulates the entries of a fixed list of cells that covers every
cell kind (inverter, buffer, NAND, NOR, AOI, OAI, mux, xor, full adder, flops with reset, with
set and with scan, latches of both polarities, two tri-state drivers, Schmitt, both level
shifters, both ties, clock buffer) and compares each with the file. It imports nothing from
`driverows.characterise` and reads no deck of `char/` (a test holds both): its own Liberty reader
(`libread.py`), its own decks (`comb.py`, `seq.py`, `special.py`: ideal linear ramps, copies of the
cell each on its own supply source), its own measures on the raw waveforms (`waves.py`; the
delay and slew thresholds read from each file's header), its own cut of the kit's model library
(`spice.py`; a test holds it equal to the whole library), and the corner as the file states it
(operating_conditions, voltage_map, nom_temperature). The states come from the file: a `when`
where a group has one, else the first state (pins in the file's order, 0 before 1) that lets the
related pin move the output, and for a default group of a non-unate pin the slowest of all its
states; a three-state output's driven states come from its own operating points, never from the
string being checked. At a corner, the middle and the far corner of every table kind it compares
cell_rise / cell_fall, transitions, timing_sense, rise/fall internal energy of every arc, every
clock pin's energy, rise/fall capacitance, leakage per `when` and per supply and the mean,
setup/hold of every constrained pin on both edges (worst over its data patterns), recovery and
removal, min_pulse_width, three-state enable/disable, max_capacitance / max_transition, vil/vih,
and every function, next_state, clear, preset and three_state string by a truth-table
simulation. The tolerances are stated once, in `checks/libaudit/tolerances.yaml`, and
`reports/liberty_audit.md` gives, per file and entry type, the count compared and the largest
deviation as a share of its tolerance. CI audits the tt, ss and tt split-supply files;
`make corners` the other ten. An entry past its tolerance is a listed miss on
`reports/unmet.yaml` (figure `liberty audit: <file> <cell> <entry> <where>`): it does not fail CI
while listed, a new one does, and a listed one back within tolerance fails until its row goes.
The tests damage copies and require the audit to fail each: every entry type x2 and x0.5,
cell_rise / cell_fall and the two transitions exchanged, a sense turned over, setup and hold
exchanged, a non-unate default group given its best state, one entry wrong in the ss file only,
one wrong pin among right ones, a function or three_state string turned over, vil and vih
exchanged; each tolerance just past (fails) and just inside (passes) on each side; an empty,
truncated or garbled file, an unknown cell, ngspice missing, crashing or writing nothing (exit 2).
Run on an 8-core machine, 8 cells side by side (`python -m checks.libaudit`): the ten make-only
files at c267ace, CI's three again at 366901f (the searches on one 5 ps grid): tt_025C_3v30 and
ss_100C_3v30 1472 entries each (20 cells, 236 decks, 190 s and 200 s), tt_025C_3v30_lv1v80 57 (3 s); the largest deviations at the CI files, as a share of their
tolerance: delay 0.39, transition 0.70, energy 0.20, capacitance 0.17, leakage 0.03, constraints
0.50 (5 ps of 20), vil/vih 0.15, limits 0.70. Past tolerance, all listed on the unmet list:
dfrtp_1 and sdfrtp_1 RESET_B -> Q fall_power at [6][6] in tt and ss (the characterisation's clear
bench opens its energy window while the capture before it is still charging Q at 0.16 pF: 0.955
vs 0.794 pJ at tt); at the make-only corners 18 transitions at [0][0] at ff and 5 V (the
characterisation's 20 ps step on 30-45 ps edges: 11-17 % high) and dfstp_1's CLK
min_pulse_width_low at ss 5 V (0.1256 ns in the file, 0.369 ns by the audit; the other corners'
trend says the file is wrong). Its cost in CI: reports/ci-times.md.

**Comparison with the kit.** `make compare` (`python -m checks.kit_compare`) writes
`reports/kit_compare.md`: per cell, area, worst delay (largest cell_rise/cell_fall over every arc,
bilinear at 0.2 ns input transition and 10 / 50 fF), internal energy per cycle (rise_power +
fall_power at 0.2 ns / 10 fF, mean over the internal_power arcs; the sum is independent of how a
library books the load's C·V²), largest input-pin capacitance and cell_leakage_power, from our tt
Liberty next to the same figures of sky130_fd_sc_hvl at tt_025C_3v30, with the geomeans against
the kit comparison's targets (reports/unmet.yaml) and the flop and latch figures (CLK→Q, GATE→Q, setup + hold at the constraint table's middle
point 0.4 / 0.4 ns, CLK and GATE capacitance). hvl is not installed: its figures were read through
the search tool's stored copy of google/skywater-pdk-libs-sky130_fd_sc_hvl and kept, corner points
only, in `tests/fixtures/hvl_figures.yaml` with the repository, commit and file of each cell.
`tests/test_12_kit_compare.py` holds the committed report to a fresh render, and shows a doubled
area in our Liberty or a changed hvl figure changes the report and the geomean.

## Margin checker

`checks/margin.py` (KLayout's Python module) reads `tech/rules.yaml` and a GDS and lists
(a) every width, spacing, enclosure or extension drawn below `relaxed` while at or above
`deck_min`; (b) every diff/tap–li1 and li1–met1 connection made by a single cut; (c) every cut
not covered whole by the layers it joins: licon by li1 and by diff, tap or poly, mcon by li1 and
met1, via by met1 and met2; (d) every gate with fewer poly contacts than the cells are drawn
with; and every shape of (a)'s rules below `deck_min` ("below deck"). It exits 1 when any list
is non-empty, 2 when it cannot run (a bad GDS, a rule row it checks missing from the table, a
`--report` path it cannot write, refused before any layout is read). It runs on each cell and
primitive between tap cells (a row starts and ends with `drvhv_tap`, so wells continue past a
cell's side edges, as in a placed block — use `drvhv_tap` as the end cap). Damage tests: one
drain cut deleted (listed in (b) while LVS still matches) and a met1 edge pulled to the m1.4
deck minimum (listed in (a)).

(c) is the rule no deck checks: the kit's licon.4 text says licon must overlap li1 and (poly,
tap or diff), but sky130A.lydrc codes it as a cut on neither, sky130A_mr.drc does not code it and
Magic drops a contact without li1. Deleting the li1 strap over the inner node of a series stack
(159 such straps, in 48 cells: li1 islands over diffusion cuts holding no mcon) leaves its
licon cuts bare (two in drvhv_nand2_1, five in drvhv_nor2_1); LVS still matches (the stack's
diffusion runs on under them, so the extracted circuit is unchanged), and Magic `drc(full)`, mr
and the FEOL lydrc all give 0 on the layout checked alone
(`test_05g_cut_coverage`, on drvhv_nand2_1 and drvhv_nor2_1, damaged by
`damage.delete_inner_strap`). (c) lists each bare cut. Its limit: the covering edge on the cut's
edge passes, one 0.005 µm step short fails, on each side (gate `margin_cut_cover`).

Below deck: no item is left to the decks alone. Each is listed with its rule and place and fails
the checker, like (a) (before, it was only counted: drvhv_nand2_1's two bare cuts were "below deck" on
li.5 and the checker exited 0). `test_05g_cut_coverage` holds one step under `deck_min` for each
check kind.

Gate contacts, (d): a poly over diffusion that crosses both rows (a full gate column) holds two
stacked poly-licon cuts, a poly over one row (each half of a split column, a half column) one.
Counted per merged poly shape over diffusion in each library cell's GDS (licon inside poly): 460
gates with two cuts, all crossing both rows, and 101 with one, all over one row, in 72 cells; no
gate holds fewer than that (gate `margin_gate_contacts`).

## Routed block (`make block`)

`platform/drvhv` is a small OpenROAD-flow-scripts platform of our own, used with
`PLATFORM_DIR` from `$FLOW_HOME`. Its tech LEF is written from the rule table (li1–met5 at
our relaxed widths, spacings and minimum areas; mcon/via–via4 with our enclosures; the SITE),
tracks from the row template (li1 0.48, met1 0.37, met2 0.48, met3 0.74, met4 0.96, met5
3.7 µm), taps from the latch-up rule (`tapcell -distance latchup.2`: OpenROAD's checkerboard
puts taps `latchup.2` apart in the first and last rows and 2 × `latchup.2` apart in every
interior row, so no run of cells between taps exceeds 24 µm in any row), PDN on the met1 rails with
met4/met5 straps, ties `drvhv_tiehi`/`drvhv_tielo`, minimum buffer `drvhv_buf_2`, fillers
`drvhv_decap_8/4` then `drvhv_fill_4/2/1` (`FILL_CELLS`, largest first: decaps where they fit,
fill cells elsewhere). The fillers are placed before the detailed router (`fill_rows.tcl`,
`PRE_DETAIL_ROUTE_TCL`), not after it as ORFS does: a decap holds met1 of its own (its gate
straps), which the router must route around; placed after routing it would lie under routed
met1 (LVS caught those shorts when decaps were post-route fillers). ORFS's fill step after
routing then finds no free site.
`block/counter8` is an 8-bit loadable counter with active-low reset whose outputs leave
through `drvhv_buf_16`; the cells synthesis would not pick are instantiated on a qualifier
chain that is logically 1 (kept by `keep.tcl`), so every cell of the library is in the
routed netlist. `make block` runs synthesis → floorplan → place → CTS → route → GDS merge
(build/block, not committed), then `checks/block.py`: the three DRC decks on the merged
GDS, netgen LVS of its Magic extraction against OpenROAD's netlist with power pins over our
cells' xschem netlists, the margin checker on the router's wires and vias (the cells inside
are checked one by one between taps: the flat block takes the checker over ten minutes),
iverilog gate-level simulation against `counter8_tb.v`, the latch-up tap check, and OpenSTA
with parasitics at the corners of the block's timing spec (`block/<design>/spec.yaml`): setup
at ss with max RC and at tt with nom, hold at ff with min RC and at tt with nom. Results:
`reports/block.md`, which names the commit the figures are from (a later run with the same
figures leaves the file, commit line and all, as it is: `make test` rewrites it and must leave
the tree clean) and the Liberty corner, RC corner and rules file of each timing figure. Gate cells keep
one free met1 track over every pin, and the landings of a cell's pins m1.2 apart from each
other (the lane router checks both): detailed routing found no access pattern for neighbouring
pins whose landings crowded one met1 track.

- **Latch-up taps** (`checks/taps.py`): on the merged GDS, the Euclidean distance
  from every point of every n+ diffusion to the nearest p+ tap, and of every p+ diffusion to
  the nearest n+ tap, counting only taps in the diffusion's own row (neighbouring rows' taps
  are sometimes closer, but would let an interior checkerboard row run twice the rule between
  its own taps); every diffusion farther than `latchup.2` (relaxed, 12 µm) is listed and the
  list must be empty (counter8: worst 11.20 / 11.35 µm, longest run between taps 21.6 µm; with
  the old `-distance 24` interior rows ran 46 µm). None of the three DRC decks checks this in a
  placed block. A copy of the routed block with its central tap deleted must trip it (test).
- **Wire parasitics at their corners**: the platform sets `RCX_RULES` to the kit's OpenRCX
  rules for this metal stack (`$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre`,
  used where it lies), so the flow writes `6_final.spef` (not committed). The sign-off extracts
  its own SPEF per corner of the spec from the routed database (`6_final.odb`, OpenRCX
  `extract_parasitics` with the kit's `min` / `nom` / `max` rules of the same calibre-derived set)
  and times with OpenSTA: worst setup slack (`worst_slack -max`) at ss_100C_3v30 with max RC and
  at tt_025C_3v30 with nom, with fmax next to the ideal-wire figure; worst hold slack
  (`worst_slack -min`) at ff_n40C_3v30 with min RC and at tt with nom. A hold slack at or below
  0 ns fails the block (as a setup slack does), and a SPEF that leaves a driven net without
  parasitics stops the sign-off (exit 2: its net names do not match the netlist's).
  `setRC.tcl` (the flow's
  estimates before routing) is written by `driverows.platform` at our widths: R = sheet
  resistance / width, C = area cap × width + 2 × edge cap, sheet and cut resistance from the
  kit's Magic technology (extract section), capacitance from the kit's technology LEF.
- **Antennas**: the rule table holds the antenna ratios (li1 and met1–met5 side area, mcon and
  via–via4 cut area, each to the gate area, without a diode; relaxed 20 % below the kit's
  technology LEF values); `driverows.platform` writes them into `drvhv.tlef` (ANTENNAMODEL,
  ANTENNADIFFSIDEAREARATIO / ANTENNADIFFAREARATIO, the kit's rise with diode area scaled),
  and every cell LEF carries ANTENNAGATEAREA on its inputs and ANTENNADIFFAREA on its outputs
  from the cell's Magic extraction (`driverows/lef.py`). The flow's own check_antennas runs
  after detailed routing, and `checks/antenna.py` checks the merged GDS independently with
  KLayout's netlist extraction, one manufacturing step at a time (li1, mcon, met1, … met5),
  with the same ratios; a 1 mm met2 route onto an inverter's input without a diode must trip
  it (test), 0.1 mm passes. The KLayout check treats a net that reaches any diffusion as
  protected (no ratio rise with diode area): stricter than nothing, looser than the LEF's rise.
- **Antenna diode** `drvhv_diode_2`: an n+ diffusion 0.42 × 1.05 µm in the substrate under hvi
  and `areaid.diode` (Magic extracts `sky130_fd_pr__diode_pw2nd_11v0`, the thick-oxide n+/pwell
  diode, and LVS compares its area and perimeter), three licon cuts under an li1 pin on a track,
  0.99 µm from each cell edge (Magic's generated hvntm around a diode must keep hvntm.2 from a
  neighbour's: 5 sites); LEF `CLASS CORE ANTENNACELL` with `ANTENNADIFFAREA 0.4410` from the
  extraction; Liberty `dont_use` with the DIODE pin's capacitance (0.62 fF tt) and no arcs. The flow's
  `repair_antennas` (ORFS default: jumpers first, then diodes) finds it by its class; a test
  routes an input pin 1.4 mm onto one gate (`tests/cases/antenna_long_net.v`,
  `checks/antenna_repair.tcl`): one violation after global routing, `repair_antennas
  -diode_only` places one drvhv_diode_2 and `check_antennas` then reports 0; with the LEF class
  made plain CORE, no diode is found and the violation stays (damage). Magic writes a diode's
  area in the units of the kit's `.option scale=1.0u` (1.02465e12 for a 1.02 µm² diode), which ngspice 45 does not
  apply to the diode subcircuit: the simulation netlist (`driverows/netlist.py`, `diode_units`)
  writes it in µm² and µm (1.24 fF measured in AC for the bare junction; 872 µF before).
- **Hold repair with the delay cell**: the flow's OpenROAD steps time the block at tt and at ff
  (`CORNERS`, the same Liberty files at ff), so repairs see the fast corner's short paths.
  `drvhv_dlygate4` is `dont_use` in its Liberty, which keeps it out of OpenROAD's buffer list:
  `repair_timing -hold` would buffer with `drvhv_buf_*` (with the cell's dont_use lifted by
  `unset_dont_use` it still does; with the Liberty attribute removed it picks the delay cell, by
  delay per area). So ORFS's own repairs are kept off hold (`HOLD_SLACK_MARGIN` -100 ns, below
  any slack), and after clock tree synthesis `hold_repair.tcl` (`POST_CTS_TCL`) puts one delay
  cell in front of every hold endpoint under `HOLD_REPAIR_MARGIN` (0.1 ns) per pass, taking out
  any that leaves its endpoint's setup slack negative (a test on two placed flops: repaired;
  a margin below the violation, or a clock too short for the cell's delay, leaves it failing).
  Neither block needs one: with parasitics, gcd's worst hold slack is 0.835 ns at ff with min
  RC (1.057 ns at tt with nom), counter8's 0.492 ns at ff (0.379 ns at tt) (`make block` on the
  tree committed as 072c0f7; `make test` at 1eccf48 gave the same figures: reports/block.md, reports/block_gcd.md).
- **Decaps in the rows**: the filler puts 502 decaps in counter8's rows (334 `drvhv_decap_8`,
  168 `drvhv_decap_4`, besides the RTL's kept pair) and 256 in gcd's (127 / 129);
  `checks/block.py` counts them in the report. They hold devices, so they stay in the LVS
  netlist (`without_empty_cells` drops only cells without devices): LVS matches, DRC is 0 in
  the three decks and the tap check is clean with them.
- **A block we did not write, hierarchical**: `make block DESIGN=gcd` runs ORFS's own gcd RTL
  (`$FLOW_HOME/designs/src/gcd/gcd.v`, used where it lies) with `OPENROAD_HIERARCHICAL=1`
  (as ORFS's gcd configs), at 20 ns, through the same sign-off (`reports/block_gcd.md`), in CI
  (`tests/test_10b_block_gcd.py`: flow 317 s and sign-off 307 s on 8 cores; the whole `make test`
  23 min). Its testbench `block/gcd/gcd_tb.v` sends 24 random operand
  pairs (fixed seed) through the handshake and checks each result against Euclid's algorithm,
  on the RTL and on the routed netlist. OpenROAD writes a hierarchical block's submodules with
  their cells' supplies on local wires; `checks/block.py` makes them ports of the submodule and
  connects them at each instance (and renames escaped identifiers, which netgen misreads), so
  LVS passes flat (counter8) and hierarchical (gcd); without that step the LVS fails (test).
- **IO pins**: gcd's pins are placed by the flow's pin placer on met3/met2; both blocks are 0 in
  Magic full DRC and both KLayout decks (the earlier met3.2 fault at a power-grid via pad did not
  recur here; no pin halo from the rule table is set yet).
- **Liberty for the flow**: tie outputs carry `max_transition` (the library's largest) and
  `max_capacitance` (the load a transient of the tie output, starting at the other rail, charges
  20–80 % within it: `combinational.tie_limit`); tap, fill and decap are `dont_use` in the Liberty itself; the operating
  conditions carry process 1 (tt), 1.5 (ss), 0.5 (ff) (`checks.libcheck.policy`, tested with
  a damaged copy).

## Tools and packages

- Layout objects are laygo2 0.6.9 (Design, Rect, Pin, Instance, PlacementGrid, RoutingGrid).
  Its GDS exporter ignores instance transforms (it says so and places every instance R0), so
  the exporter is our own (`driverows/gds.py`, gdstk) — the only place we do not use laygo2.
- laygo2 declares no dependencies; the venv pins numpy, pyyaml, matplotlib and gdspy for it.
- The margin checker uses the `klayout` module from PyPI (same 0.30 series as the `klayout` binary).
