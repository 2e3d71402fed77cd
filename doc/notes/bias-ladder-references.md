# Bias: reference ladder

## Design

vlo, vwlo, vmid, vwhi and vhi are taps on one rppd ladder of about 4 kOhm between two enable
switches, split 2:1:1:1:1:2, so they sit at 0.25, 0.375, 0.5, 0.625 and 0.75 of vdd. At 1.2 V that
is 0.3 V and vdd - 0.3 V for the Kvco counts (vlo, vhi) and 0.45 V and vdd - 0.45 V for the window
comparator (vwlo, vwhi). The window thresholds sit inward of the control range by 0.15 V, the
temperature drift of a fixed band. The ladder draws about 0.3 mA, which keeps its Thevenin
resistance near 1 kOhm so that a hold switch can charge the 60 pF filter capacitor within a few
microseconds. Each tap carries 1 pF of MIM against comparator kickback.

A resistive ladder sets its taps as fractions of vdd, so they move with the supply.

| Corner | vdd | vlo | vwlo | vmid | vdd - vwhi | vdd - vhi |
|---|---|---|---|---|---|---|
| tt | 1.20 V | 0.299 V | 0.449 V | 0.600 V | 0.450 V | 0.300 V |
| ss_hot | 1.14 V | 0.286 V | 0.428 V | 0.570 V | 0.429 V | 0.287 V |
| ff_cold | 1.26 V | 0.313 V | 0.472 V | 0.630 V | 0.471 V | 0.312 V |
| slow-cold | 1.14 V | 0.284 V | 0.427 V | 0.569 V | 0.428 V | 0.286 V |
| fast-hot-low | 1.14 V | 0.287 V | 0.429 V | 0.571 V | 0.426 V | 0.284 V |

Source: schematic, bias block testbench, 11.9 us after a 10 us supply ramp.

## Currents

The constant-gm core gives the same current at every mirror output. It starts on the 10 us supply
ramp at every corner and at both crossings.

| Corner | Each output | Start-up, 90 % of final | Supply |
|---|---|---|---|
| tt | 49.0 uA | 8.5 us | 0.79 mA |
| ss_hot | 56.5 uA | 9.2 us | 0.82 mA |
| ff_cold | 46.6 uA | 8.4 us | 0.81 mA |
| slow-cold | 30.9 uA | 8.8 us | 0.57 mA |
| fast-hot-low | 78.7 uA | 9.2 us | 1.09 mA |

Source: schematic, bias block testbench. The start-up time follows the supply ramp, which reaches
its final value at 10 us.
