# oloid-rms

oloid-rms is a true RMS-to-DC converter hard macro for SKY130 (nfet_01v8,
pfet_01v8 and cap_mim_m3_1). It takes a bipolar input current of 1 to 10 nA
RMS and sources a DC current equal to its RMS value. It runs always on from the
1.8 V core rail at a fraction of a microwatt, and a 6-bit code set once in
production trims its gain.

The computation is implicit. A class-AB current-mode rectifier forms abs(Iin),
a weak-inversion translinear squarer/divider forms ISQ = Iin^2/IFB from it and
a copy IFB of the converter's own output, and a log-domain low-pass on a
100 pF MIM capacitor averages ISQ into IOUT. In steady state
mean(Iin^2/IOUT) = IOUT, so IOUT is the RMS value of Iin with no standing
current to subtract.

```
  source: Iin || 1 GOhm || 0.5 pF, returned to VREF
      |                 |
     IIN              VREF <--- [ VREF BUFFER ]
      |
 [ RECTIFIER ] --abs(Iin) x2--> [ SQUARER/DIVIDER ] --ISQ--> [ LOG-DOMAIN LPF ] --IOUT--> [ OUTPUT MIRROR ] --IREP--> [ TRIM MIRROR ] --> IOUT pin
                                      ^                       | CAVG 100 pF                |                          TRIM5..TRIM0
                                      +-------------------------------------- IFB ----------+
 IBIAS 5 nA --> [ BIAS SPLITTER ] --> bias currents and cascode lines to every block
```

## 1 Results

The core (rectifier, VREF buffer, squarer/divider, filter transistors,
output and trim mirrors) is drawn by layout/core.py. It measures 340.7 um by
688.2 um (233,410 um2 by the sign-off's count) and passes Magic DRC, the
kit's KLayout deck and netgen LVS in `signoff run signoff/core.toml`, whose
verdict was SIGNOFF PASS, with its own DC gain row met on the extraction at
all three corners (+0.02 to +2.14%). The planted layout fault (a via loop
that skips the first row) is caught by LVS.

![core layout](doc/core.png)

The rows of the specification are judged on the core's schematic, because
the operating point of the whole converter does not yet converge with the
extracted core at every input level (design failure note 12, pending).
The following table gives the worst figure of each row over the three
corners (tt at 1.8 V and 27 C, ss_cold at 1.62 V and 0 C, ff_hot at 1.98 V
and 70 C), from the first clean-clone `.ci/run` of this revision, except the
settling figures, which come from `signoff sim signoff/oloid_rms.toml settle`
after the settle and start-up decks moved to Gear integration. Rows after
trim use the code that the production trim picks at 27 C and 1.8 V, widened
by the worst drift of ten trimmed mismatch samples.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Function, 1 nA-RMS sine against the +-1 nA DC output | +-3% | +1.36% | ss_cold | met, schematic |
| RMS error after trim, 1 nA sine | +-3% | +2.67% | ff_hot | met, schematic |
| RMS error after trim, 10 nA sine | +-3% | +2.96% | ff_hot | met, schematic |
| RMS error after trim, 1 nA triangle | +-3% | +3.48% | ff_hot | missed, schematic |
| RMS error after trim, 10 nA triangle | +-3% | +3.44% | ff_hot | missed, schematic |
| RMS error after trim, 1 nA square | +-3% | -2.72% | ss_cold | met, schematic |
| RMS error after trim, 10 nA square | +-3% | -2.28% | ss_cold | met, schematic |
| Untrimmed gain, 30 mismatch samples a corner | +-15% | -10.9 to +12.3% | all | open, one sample without an operating point |
| Output ripple, 1 nA sine | < 2.5% | 0.44% | ss_cold | met, schematic |
| Squarer current shift under supply ripple | +-2% | -0.38% | ff_hot | met, schematic |
| Settling from zero to 1 nA | < 40 ms | 21.4 ms | ff_hot | open, no operating point at ss_cold |
| Start-up from a 1 ms supply ramp | < 40 ms | 28.4 ms | ss_cold | open, the ff_hot run does not finish in 30 minutes |
| Supply power, 10 nA sine | < 0.5 uW | 0.378 uW | tt | met, schematic |
| Phase margin of both loops, +-1 to +-17.3 nA | > 45 deg | 47.0 deg | ss_cold | met, schematic |
| Model rows (crest factor 1 to 4, agreement) | +-3%, +-2% | | | model not written |
| Stretch: 300 pA sine after trim | +-5% | -8.51% | ff_hot | missed, schematic |

The trimmed mismatch drift adds 0.61% at ss_cold and 1.02% at ff_hot to
every after-trim figure. Both planted circuit faults are caught in that run:
bypassed_signal_line moves the function row to -6.5% at tt, and cavg_mult
(one 5 pF MIM unit for the capacitor) the ripple row to 361% at tt. The
start-up record at ff_hot waits out the bench's 30-minute limit, so the whole
`.ci/run` takes close to an hour of wall time on this machine's 8 cores,
against the 30 minutes the plan aims at. Every unmet row and every part not built yet (the
converter on the extracted core, the Verilog-A model, the datasheet) stands
in signoff/pending with its figure.

## 2 Use

Two commands serve a fresh machine, and both install the pinned Python
packages first:

    make sim     # the whole converter at tt with a 1 nA-RMS 1 kHz sine, prints IOUT and its error
    make test    # layout, pytest, signoff run on signoff/core.toml and signoff/oloid_rms.toml, then the pending list

The following targets serve design work and longer records outside CI.

| Target | What it does |
|---|---|
| `make layout` | draws the core with layout/core.py into build/gds/core.gds |
| `make gmid` | gm/ID tables of both devices at tt, ss_cold and ff_hot in build/gmid/ |
| `make review` | block benches of the design review at tt, headroom at ss_cold |
| `make mismatch` | each block's share of sigma(G) from 1 mV threshold sensitivities, at ss_cold |
| `make supply-blocks` | the squarer current shift with the ripple on one block's supply at a time |
| `make crossings` | each block's shortest bench at the crossings of the ranges |

## 3 Tools

The project needs ngspice (45 is used here), Python 3.11 with the packages of
requirements.txt (gdstk 1.0.3 draws the layout; the tool notes name 1.0.2,
and 1.0.3 is the version the Python registry serves), and `signoff`, the
sign-off command installed on the machine, which runs Magic, KLayout and
netgen on the drawn core. `signoff run` judges every row of the
specification at every corner and closes with its verdict. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending, which `make test` prints. `.ci/run`
installs what it uses and calls `make test`.

## 4 Ports

The top subcircuit `oloid_rms` (cells/oloid_rms.spice) has the following ports,
in this order.

| Port | Direction | Range | Description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | core rail |
| VSS | ground | 0 V | |
| IIN | input | +-17.3 nA peak | signal current, held at the level of VREF |
| VREF | output | +-17.3 nA | buffered return of the input source |
| IBIAS | input | 5 nA | reference current into the pin, from at least 100 GOhm |
| IOUT | output | 0.3 to 13 nA | RMS current into a load between 0.2 V and VDD - 0.6 V |
| TRIM5..TRIM0 | input | CMOS | gain code, G = 0.70 + code x 0.60/63, nominal 32 |

## 5 Repository

The repository is laid out as the following table shows.

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, the core (core.spice) and the top (oloid_rms.spice) |
| benches/ | ngspice decks of the rows and of the block benches, review and crossing configurations |
| layout/ | gdstk script of the core; the GDS goes to build/ and is never committed |
| oloid_rms/ | gm/ID sweeps, waveform measurements, production trim, accuracy, mismatch and headroom commands |
| signoff/ | the locked limits (a copy), the configurations and the pending list |
| tests/ | pytest; cases/ for inputs made here, faults/ for planted patches |
| doc/ | design review table, design failure notes, the core picture (written by `python3 layout/core.py --png doc/core.png`) |
