# rhotrim

rhotrim is a 3-bit windowed flash error ADC for the digital power-conversion controller of a
microcontroller, on IHP SG13G2. Seven comparators trip 8 mV apart around a 0.20 V reference that the
controller supplies, so the output is a seven-bit thermometer code with zero error on the middle
comparator. It converts at 200 MS/s from 1.08 to 1.32 V over -40 to 105 C and is powered down between
control bursts.

Each comparator's offset is trimmed in two steps. A coarse code picks another tap of a resistor ladder
(4 mV a tap), and a fine code moves the n-well of the PMOS source follower that buffers that tap. The
body effect turns 5 mV on the well into about 0.8 mV on the trip point. The input passes through a
matched follower whose well is tied to its own source. The codes live in an always-on retention
register, so a wake-up needs no new calibration.

## Block diagram

```
VREF ─┬─► ref_drive: loop A forces VREF on R_set (rppd) ─► I_L ─┬─► ladder top L24 (12 units to L12 = VREF)
      │              loop B forces VREF on R_tset (rhigh) ─► I_T │   L12 on VREF, 50 units below to an EN switch
      │                                                          ├─► preamp tails (NT), follower sources (PF)
      └─► 3 replica followers (well = source) ─► F8 of trim_string ◄┴── I_T in at F16, out at F0, 5 mV a segment

slice k (k = 1…7, nominal tap n_k = 6 + 2(k - 1)):
  VIN ─► cal switch ─► input follower (well = source) ──────────────► preamp ─► strongarm ─► srlatch ─► THERM[k-1]
  L(n_k - 6 … n_k + 6) ─► coarse_mux ─► MIM filter ─► reference follower (well = trim_mux output) ─┘   ▲
  F0…F15 ─► trim_mux (FINE_k) ─► well of the reference follower                                      │
bias (constant-gm mirror, EN-gated start-up, wake boost) ─► loop amplifier tails                      │
CLK ─► static AND with EN (kit cells) ─► clock buffer ───────────────────────────────────────────────┘
```

## Results

RESULTS_TABLE

The figures come from the run named under each table. A row marked pending is in `signoff/pending`
with its reason. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## Ports of rhotrim_analog

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V | analog supply and ground |
| VREF | in | 0.20 V | reference from the controller, ladder centre tap |
| VIN | in | 0.15 to 0.25 V | feedback voltage to be converted |
| CLK | in | CMOS | sampling clock, 200 MHz, latches evaluate while high |
| EN | in | CMOS | high to convert, low for power-down, changed only while CLK is low |
| CAL | in | CMOS | high connects each comparator input to its own nominal tap |
| COARSEk_3..0 | in | CMOS | coarse code of slice k, 0 to 12 (13 to 15 act as 12) |
| FINEk_3..0 | in | CMOS | fine code of slice k, 0 to 15 |
| THERM0..6 | out | CMOS | decisions, valid from about 1 ns after CLK rises until the next rise |

THERM is captured by the logic on the falling edge of CLK. The code inputs come from the retention
register at the VDDA level.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `ref_drive`, `ladder`, `bias`, `follower`, `trim_string`, `trim_mux`, `coarse_mux`, `preamp`, `strongarm`, `srlatch` |
| `spice/` | hand-written levels above them: `comparator`, `slice`, `rhotrim_analog` (with `rhotrim_core`, whose slices have their own inputs) |
| `benches/` | ngspice testbenches, one for each figure of the specification |
| `rhotrim/` | Python of the benches: trim harness and calibration search, trip bisection, code checks |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design failures, plots |

## Tools

The project needs these tools, which the machine image provides:

- ngspice 45 with the PDK's OSDI models
- xschem 3.4
- the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`)
- `signoff`, the project's sign-off command (`signoff help`)
- Python 3.11 with numpy, matplotlib and pytest (installed by `make setup` from `requirements.txt`)

## Running

The main job converts the staircase at the typical corner and writes `doc/staircase_tt.png`:

```
make staircase
```

The tests, which are what CI runs through `.ci/run`, install the Python packages, netlist the
schematics, run the pytest cases and the whole sign-off, print `signoff/pending`, and fail unless
the verdict is `SIGNOFF PASS` or `SIGNOFF OPEN`:

```
make check
```

While designing, one bench at one corner is run with
`signoff sim signoff/rhotrim.toml BENCH --corner tt --out build/NAME`.

## CPU time

CPU_TIME
