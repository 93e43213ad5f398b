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

The figures below are from the schematic (no layout is drawn yet), at the
corners of the sign-off configuration. Each names the run that made it.

RESULTS_TABLE

## 2 Use

Two commands serve a fresh machine, and both install the pinned Python
packages first:

    make sim     # the whole converter at tt with a 1 nA-RMS 1 kHz sine, prints IOUT and its error
    make test    # pytest, then signoff run on signoff/oloid_rms.toml, then the pending list

`make gmid` writes the gm/ID tables of both devices at tt, ss_cold and ff_hot to
build/gmid/, and `make review` runs the block benches of the design review.

## 3 Tools

The project needs ngspice (45 is used here), Python 3.11 with the packages of
requirements.txt, and `signoff`, the sign-off command installed on the machine.
`signoff run` judges every row of the specification at every corner and closes
with its verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, which `make test`
prints. `.ci/run` installs what it uses and calls `make test`.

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

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, and the top oloid_rms.spice |
| benches/ | ngspice decks of the rows and of the block benches |
| oloid_rms/ | gm/ID sweeps, waveform measurements, production trim, accuracy and headroom commands |
| signoff/ | the locked limits (a copy), the configuration and the pending list |
| tests/ | pytest; cases/ for inputs made here, faults/ for planted patches |
| doc/ | design review table and design failure notes |
