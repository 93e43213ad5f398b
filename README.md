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

The core (rectifier, VREF buffer with their shared amplifier rails,
squarer/divider, filter transistors, output and trim mirrors) is drawn by
layout/core.py. It measures 320.5 um by 610.9 um (194,810 um2 by the
sign-off's count) and passes Magic DRC, the kit's KLayout deck and netgen
LVS in `signoff run signoff/core.toml` (SIGNOFF PASS), with its own DC gain
row on the extraction. The planted layout fault (a via loop that skips the
first row) is caught by LVS. Each conveyor's loop devices form one band
around a shared channel, which keeps 4 to 11 fF of wiring on the sink
path's nodes and on the amplifier output (design failure note 23).

![core layout](doc/core.png)

Every row of the specification simulates the extracted core with the
splitter and the two capacitors from their schematics. The following table
gives the worst figure of each row over the three corners (tt at 1.8 V and
27 C, ss_cold at 1.62 V and 0 C, ff_hot at 1.98 V and 70 C) from the
clean-clone `.ci/run` of revision fd13cb2 (`signoff run
signoff/oloid_rms.toml`), for the transistor rows on the extracted core and
for the model rows on the model fitted to it. Rows after trim use the code
that the production trim picks at 27 C and 1.8 V (32 at every corner),
widened by the worst drift of ten trimmed mismatch samples (0.59% at
ss_cold, 0.88% at ff_hot). The datasheet (doc/datasheet.rst) gives the same
figures with the typical curves.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Function, 1 nA-RMS sine against the +-1 nA DC output | +-3% | -2.51% | ff_hot | met, extracted |
| RMS error after trim, 1 nA sine | +-3% | -2.20% | ff_hot | met, extracted |
| RMS error after trim, 10 nA sine | +-3% | +2.19% | ff_hot | met, extracted |
| RMS error after trim, 1 nA triangle | +-3% | -2.54% | ff_hot | met, extracted |
| RMS error after trim, 10 nA triangle | +-3% | +2.71% | ff_hot | met, extracted |
| RMS error after trim, 1 nA square | +-3% | -1.50% | ff_hot | met, extracted |
| RMS error after trim, 10 nA square | +-3% | -1.39% | ss_cold | met, extracted |
| Untrimmed gain, 30 mismatch samples a corner | +-15% | -11.50 to +12.79% | ss_cold | met, extracted |
| Output ripple, 1 nA sine | < 2.5% | 0.35% | ff_hot | met, extracted |
| Squarer current shift under supply ripple | +-2% | -1.51% | ss_cold | met, extracted |
| Settling, input stepped to 1 nA after 50 ms at zero that follow 1 nA (longer at ff_hot from a longer time at zero) | < 40 ms | 24.3 ms | ff_hot | met, extracted |
| Start-up from a 1 ms supply ramp | < 40 ms | 25.3 ms | ss_cold | met, extracted |
| Supply power, 10 nA sine | < 0.5 uW | 0.430 uW | tt | met, extracted |
| Phase margin of both loops, +-1 to +-17.3 nA | > 45 deg | 53.85 deg | ff_hot | met, extracted (60.94 deg at tt, 63.30 deg at ss_cold) |
| Model, 1 nA-RMS pulse trains, crest factor 1 | +-3% | +1.81% | ff_hot | met, model |
| Model, crest factor 2, 3, 4 | +-3% | -19.06, -38.14, -56.13% | tt | missed, model |
| Model against transistors, 1 nA sine | +-2% | -1.49% | tt | met, model against extracted |
| Stretch: 300 pA sine after trim | +-5% | -8.45% | ff_hot | missed, extracted |
| Stretch: crest factor 10, model | +-5% | -85.65% | tt | missed, model |

The rectifier and the VREF buffer are two-node current conveyors: a
subthreshold inverter with both gates on the conveyor node drives an nfet
follower into the matched pfet diode, and, through a common-gate device
and a mirrored nfet line, an nfet sink on the matched nfet diode. A
diode-connected replica of the follower from the inverter output to VREF
makes the loop gain fall with the output current, so each loop has only
two high-impedance nodes (design failure note 19). Every transistor row is
met. The crest-factor rows of the model miss because each short pulse must
first charge the abs path's matched diode nodes from their rest current,
which smears it, and the transistors show the same loss (-41.1% at crest
factor 4 at tt, design failure note 20). The planted circuit faults
cavg_mult (one 5 pF unit for the capacitor) and bypassed_signal_line (a
3 pF capacitor on a squarer input line) are caught by the ripple and
function rows. The model fault squarer_pair_width was caught by the
crest-factor 3 row, which now misses without it, so it stands open. Every
unmet row stands in signoff/pending with its figure. The clean-clone
`.ci/run` of revision fd13cb2 took 1048 s (17.5 minutes) on this machine's
8 cores. Between clean-clone runs of the same circuit the settling and
start-up records move by up to 0.2 ms and the ripple by 0.003%, which was
not traced.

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
| `make review` | block benches of the design review at tt, headroom at ss_cold, the conveyors' branch table at three corners |
| `make mismatch` | each block's share of sigma(G) from 1 mV threshold sensitivities, at ss_cold (stops at present, see signoff/pending) |
| `make stability-mismatch` | phase margin of both loops on ten fixed-seed mismatch samples at ss_cold and ff_hot |
| `make breakdown` | the rectifier's, squarer's and filter's shares of the 1 nA sine against DC error at ss_cold |
| `make supply-blocks` | the squarer current shift with the ripple on one block's supply at a time |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make records` | linearity and crest factor on the model at each corner, and 30 trimmed mismatch samples at ss_cold and ff_hot (doc/records.rst) |
| `make model` | compiles the Verilog-A model with OpenVAF into build/model/oloid_rms.osdi |
| `make curves` | DC transfer and trim law on the extracted core at tt (benches/datasheet.toml) |
| `make plots` | the datasheet's PNG curves in doc/, from `make curves` and the last whole sign-off run |

## 3 Tools

The project needs ngspice (45 is used here), OpenVAF (the OpenVAF-reloaded
build installed on the machine) for the Verilog-A model, Python 3.11 with
the packages of requirements.txt (gdstk 1.0.3 draws the layout; the tool
notes name 1.0.2, and 1.0.3 is the version the Python registry serves), and `signoff`, the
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

## 5 Production trim

The trim code is set once per part at 27 C and 1.8 V. The tester applies
1 nA DC of each polarity and the two outputs are averaged into a gain. The
nominal code 32 is measured first, the gain law then predicts a code from it,
and that code and its two neighbours are measured. The code whose gain lies
nearest unity is kept, the lower one on a tie.

A tester record is a CSV file whose rows may come in any order. It contains
the following columns.

| Column | Unit | Description |
|---|---|---|
| code | | trim code, integer 0 to 63 |
| input_na | nA | applied input, +1 or -1 |
| output_na | nA | measured output |

The command reads a record and prints the measured gains, then the code on
its last line. tests/cases/trim_record.csv is a part whose core gain is 0.93,
for which code 39 is picked.

    python3 -m oloid_rms.trim tests/cases/trim_record.csv

A record that cannot be read, is garbled, or lacks a code that the search
needs stops the command with exit status 1 and a one-line message on stderr,
which names the record line where there is one. Nothing is printed on stdout.

## 6 Model

model/oloid_rms.va is a continuous-time Verilog-A model of the whole
converter with the pins VDD, VSS, IIN, VREF and IOUT, and the trim code as
its parameter `code`. It carries the long records, and the model bench
(`python3 -m oloid_rms.model`, run by signoff once a corner) gives it its
parameters from the extracted core at the same corner. The model is written
as the following equations.

| Block | Equation |
|---|---|
| Input node | C_in dV/dt on V = V(IIN) - V(VREF), VREF held at vref_level |
| Conveyor | I_c = V / r_conv, drawn from IIN |
| Matched diodes | C_p dV_p/dt = (S + I_c) / 2 - I_p and C_n dV_n/dt = (S - I_c) / 2 - I_n, with I_p,n = 1 nA exp(V_p,n / UT), S = sqrt(I_c^2 + i_floor^2) and C_p,n = t_copy_pos,neg x 1 nA / UT |
| Matched copies | I_abs = I_p + gain_neg I_n |
| Squarer/divider | I_sq = (1 + err(I_abs / I_f)) I_abs^2 / (gain_fb (1 + fb_decade log10(I_f / 1 nA)) I_f) |
| Log-domain low-pass | tau dI_f/dt = I_sq - I_f, with I_f = i_zero exp(V_cap / n UT) |
| Output and trim mirrors | I_OUT = gain_out (gain_fixed + code gain_step) I_f + i_leak |

The conveyor holds IIN within r_conv I_c of VREF, which sets the source's
share of the signal. Each polarity's matched diode is a node whose
capacitance gives its time constant (t_copy_pos, t_copy_neg) at 1 nA. The
positive half passes two diode nodes (the sink's and the abs diode), the
negative half one, so the two are fitted apart. At a pulse onset the
node must first charge from its rest current, and after the pulse it gives
its charge back as a tail, which is what smears short pulses on the
transistors (design failure note 20). The squarer error err is
interpolated in ln(I_abs / I_f) between its values at ratios 0.5, 1 (zero
by definition), 2, 4 and 10. OpenVAF compiles the model, and ngspice loads
it with `pre_osdi` in the control section of each deck.

The bench splits the converter at the ISQ pair of the core, so that a
current source sets the filter level and a source 0.5 V below VDD (near the
filter input's level at 1 nA) takes the squarer output and measures it.
The following table gives where each parameter comes from. Every figure is
an operating point of the extracted core at the corner except where an AC
analysis is named. Each point runs alone, and a point that finds no
operating point is repeated with every current 3% higher and then 3% lower.

| Parameter | Source |
|---|---|
| vref_level | VREF at +1 nA |
| r_conv, c_in | input admittance at 1 kHz (AC) at +1 nA, less the source's |
| t_copy_pos, t_copy_neg | phase of the squarer current against V(IIN) - V(VREF) at 1 kHz (AC) at +1 nA and at -1 nA, filter source without AC |
| gain_neg, i_floor, gain_fb, err table | ISQ at -1, 0, 0.5, 1, 2, 4 and 10 nA with the filter at 1 nA, fitted until the DC model meets every point |
| fb_decade | ISQ at 10 nA with the filter at 10 nA |
| tau | filter gain at 10 Hz against 0.1 Hz (AC) |
| gain_out, gain_fixed, gain_step, i_leak | IOUT at codes 32 and 0 with the filter at 1 nA, and at code 32 with the filter at 10 nA |

The bench then runs the production trim at 27 C and 1.8 V on the
transistors, and runs the model with the chosen code on bipolar pulse
trains of 1 nA RMS with a 2 ms period (+A for T / (2 CF^2), zero, -A for as
long, zero, with 1 us edges). Each cf figure is the model's mean output
from 50 to 70 ms against the exact RMS of the PWL waveform. The agreement
figure compares the model with the transistors on the 1 nA-RMS 1 kHz sine
of the accuracy command (mean over 20 to 30 ms), at the same code. The
parameter file is left in the bench's run folder as parameters.txt.

The model lumps the lag of the rectifier's diode nodes and of the
squarer's input lines into one diode a polarity, fitted in small signal at
1 nA. On the crest-factor-4 pulse train at tt the fit with a single lag for
both polarities read -55.8% on the schematic where the transistors read
-41.1%, and -18.6% against -9.4% at crest factor 2 (design failure note
20), so the model overstates the smearing of short pulses.

## 7 Repository

The repository is laid out as the following table shows.

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, the core (core.spice) and the top (oloid_rms.spice) |
| benches/ | ngspice decks of the rows and of the block benches, review and crossing configurations |
| layout/ | gdstk script of the core; the GDS goes to build/ and is never committed |
| model/ | Verilog-A model of the converter; the .osdi goes to build/ |
| oloid_rms/ | gm/ID sweeps, waveform measurements, production trim, accuracy, model, mismatch and headroom commands |
| signoff/ | the locked limits (a copy), the configurations and the pending list |
| tests/ | pytest; cases/ for inputs made here, faults/ for planted patches |
| doc/ | datasheet, design review table, design failure notes, conveyor headroom, range crossings, long records, the core picture (written by `python3 layout/core.py --png doc/core.png`) |
