# Peak detector

## Design

The detector tells the calibration logic whether the tank amplitude of core A has reached its
target. `amp_hi` goes high when the differential peak of `p` - `n` exceeds about 0.74*VDD.
The threshold comes from a resistor divider of VDD through a replica of the rectifier, never
from a bias current times a resistor (design review, DR-7).

Each tank node reaches the gate of an NMOS source follower through a 32 fF MIM capacitor. Both
gates rest at 0.35*VDD through 50 kohm, so the tank common mode (0.6 to 0.9 V) plays no part.
The two followers (6/0.15 um) share a source node `rm` with a 2.5 uA sink and a hold capacitor,
which makes `rm` follow the larger of the two gates less the follower drop. 0.93 of the tank
swing reaches the gates.

The replica is a second pair with both gates at another tap of the divider and the same sink
and hold capacitor on its source `rr`. Its devices are one sixth of the rectifier width. That
adds n*VT*ln(6) to the replica gate-source voltage, which follows the peak loss of the
rectifier (the followers conduct only near the crest) over temperature. The divider is 160
equal `res_high_po_0p35` segments of 2.5 um, with the rectifier bias at 56/160 and the replica
tap at 109/160 of VDD, 3.3 uA in all.

A comparator with a PMOS pair (4/1 um, 20 uA tail) and an NMOS mirror load compares `rm` with
`rr`. A PMOS pair is used because both nodes sit near 0.5 V. Two inverters give a full-swing
`amp_hi` on vdd. The logic reads it at 62.5 MHz, and the path responds within tens of
nanoseconds.

| port | direction | notes |
|---|---|---|
| p, n | in | tank of core A, 4 GHz, common mode 0.6 to 0.9 V |
| ib | in | 20 uA from `ib_pd`, NMOS diode 4/2 um |
| amp_hi | out | 1 when the differential peak exceeds the trip, vdd logic level |

## Readings

All rows are schematic results from the peak bench (`benches/peak.sh` with
`benches/peak_run.sp` and `benches/peak_cin.sp`), cells `peak_det` and `bias_beta`, with
`ib_pd` from the bias block and an `inv_1` as the logic load. Each tank node is driven through
a 1.41/1 um `res_high_po` of about 500 ohm from a 4 GHz sine at 0.75 V common mode. The
differential peak ramps from 0.6*VDD to 0.9*VDD in 400 ns and back at the same rate. The run
ends at 0.66*VDD on the way down, below the falling crossing of any trip the row allows.
`trip_vpk` is the mean of the differential peak at the pins when `amp_hi` rises and when it
falls, which cancels the comparator delay. The difference between the two is listed as the
ramp hysteresis and is mostly that delay (58 mV at 1.35 mV/ns is about 20 ns each way). The
input capacitance is read per side at 4 GHz by an AC run at 0.75 V on both inputs and includes
the 3 fF wire load.

| corner | trip_vpk (V) | trip_ratio | ramp hysteresis (mV) | input C (fF) | power (mW) |
|---|---|---|---|---|---|
| tt | 1.342 | 0.745 | 58 | 8.55 | 0.067 |
| ss_hot | 1.264 | 0.739 | 61 | 8.85 | 0.064 |
| ff_cold | 1.417 | 0.750 | 57 | 8.20 | 0.070 |

At ss_hot the trip sits below the 1.5 V a core can swing at 1.71 V. The input capacitance
is under the 20 fF allowed per side at every corner.

## Caveats

- The MIM capacitor model has no plate parasitic. The bottom plate goes on the gate side in
  layout, where its capacitance only lowers the 0.93 coupling, which moves the trip up.
- The trip is set on a divider grid of VDD/160, about 0.012 of trip ratio per step.
