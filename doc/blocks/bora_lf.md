# bora_lf: the loop filter

A passive second-order filter referred to VDD, with two gates that preset it to VPRE. Netlist:
`spice/bora_lf.sp`; behavioural view with the same ports: `spice/behav/bora_lf.sp`.

## Ports

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 0.7 V ± 5 % |
| VCTRL | in/out | the pump's output and the ring's control voltage |
| PRE | in | high: VCTRL and the R1-C1 node are tied to VPRE |
| VPRE | in | the preset, from the ring's bias |

## How it works

R1 in series with C1, and C2, from VCTRL to VDD: the filter stores VDD - VCTRL, so supply
ripple above the loop bandwidth leaves the control PMOS's current alone. PRE (active high) closes
two transmission gates, from VCTRL and from the R1-C1 node to VPRE, so that the band search counts
at VPRE and C1 starts the close of the loop already at VPRE. Resistors are ideal x rscale,
capacitors ideal x cscale.

## Values

The crossover is wc = Icp R1 |Kvco| / N. With Icp = k I_ring and Kvco about f / (I_ring Rd) it is
k fref R1 / Rd, the same at every N, band and rscale. The values were set for a crossover of
3.5 MHz (a -3 dB bandwidth near 5 MHz) with the first-cut ring's |Kvco| = 2.8 GHz/V and
Icp = 47 uA at N = 16 (the oscillator's first tt runs):

| value | rule | result |
|---|---|---|
| R1 | wc N / (Icp \|Kvco\|) = 2.2e7 x 16 / (47 uA x 2.8 GHz/V) | 2.7 kohm |
| C1 | 4 / (wc R1): the zero at a quarter of the crossover (0.87 MHz); 72 pF since the unit-stack bias, the zero at 0.82 MHz, for ff's least phase margin (58.6 deg with 68 pF; note "Bias against mismatch: the copy pair as unit stacks costs three quarters more ring CPU") | 72 pF |
| C2 | 1 / (4 wc R1): the pole at four times the crossover (14 MHz) | 4.3 pF |
| phase margin | atan(4) - atan(1/4) - wc Tref / 2 = 76 - 14 - 2.5 | 59.5 deg |

## Gates

- PRE's inverter (2 fins) drives the two gates' PMOS halves (16 and 32 fins) in well under 1 ns.
- The gate on VCTRL has 16 fins each side: 0.5 kohm at tt (0.72 kohm at ss) at mid-window, against
  C2. Off, it leaks 17 pA (87 pA at ss, 125 C) with 0.1 V across, under 1e-6 of Icp (run
  build/dev/lead/tg.sp).
- The gate on the R1-C1 node has 32 fins each side, about 0.25 kohm, so that C1 settles through it
  and VPRE's 200 ohm in about 36 ns (tau) at tt.

The behavioural view has the same R1, C1 and C2 and ideal 100 ohm switches.

## Measured

The loop's bandwidth and phase margin over N, code and lock point are the model bench's rows
(the datasheet); at tt the loop gain moves by 1.3 % over N = 14 to 18 (`benches/loop_gain.py`,
build/loop_gain/tt).

## Failures met

- [Loop bench: ten cycles from VPRE moved the R1-C1 node away at ss](../notes/loop-vpre-first-edge.md)
- [Loop run: the pump's start dumped charge](../notes/loop-start-charge.md)
