Written by `python -m oscvsl.lowswing study` from the schematic netlists.

| arrangement | series um | diode um | PMOS um | leaker um | corner | highest high V | lowest high V | reference nodes V | next stages switch | worst delay to half swing ns |
|---|---|---|---|---|---|---|---|---|---|---|
| reference | 0.5 | 0.15 | 0.15/0.25 | - | tt | 1.200 (running_CO_N) | 0.738 (ramp_011_CO) | 0.626 to 2.083 | yes | 3.206 |
| reference | 0.5 | 0.15 | 0.15/0.25 | - | ss | 1.080 (running_CO_N) | 0.694 (ramp_111_S) | 0.554 to 1.947 | no (next 1, restore 4 misses) | 7.475 |
| reference | 0.5 | 0.15 | 0.3/0.13 | - | tt | failed, see below | | | | |
| reference | 0.5 | 0.15 | 0.3/0.13 | - | ss | failed, see below | | | | |
| reference | 0.5 | 0.3 | 0.15/0.25 | - | tt | 1.200 (running_CO_N) | 0.738 (ramp_011_CO) | 0.634 to 1.981 | yes | 2.491 |
| reference | 0.5 | 0.3 | 0.15/0.25 | - | ss | 1.080 (running_CO_N) | 0.697 (ramp_111_S) | 0.570 to 1.851 | yes | 5.476 |
| reference | 0.5 | 0.3 | 0.3/0.13 | - | tt | failed, see below | | | | |
| reference | 0.5 | 0.3 | 0.3/0.13 | - | ss | failed, see below | | | | |
| reference | 1 | 0.15 | 0.15/0.25 | - | tt | 1.200 (running_CO_N) | 0.760 (ramp_011_CO) | 0.583 to 2.134 | yes | 1.390 |
| reference | 1 | 0.15 | 0.15/0.25 | - | ss | 1.080 (running_CO_N) | 0.721 (ramp_111_S) | 0.510 to 1.994 | yes | 3.605 |
| reference | 1 | 0.15 | 0.3/0.13 | - | tt | failed, see below | | | | |
| reference | 1 | 0.15 | 0.3/0.13 | - | ss | failed, see below | | | | |
| reference | 1 | 0.3 | 0.15/0.25 | - | tt | 1.200 (running_CO_N) | 0.763 (ramp_011_CO) | 0.589 to 2.079 | yes | 1.245 |
| reference | 1 | 0.3 | 0.15/0.25 | - | ss | 1.080 (running_CO_N) | 0.727 (ramp_111_S) | 0.525 to 1.944 | yes | 2.678 |
| reference | 1 | 0.3 | 0.3/0.13 | - | tt | failed, see below | | | | |
| reference | 1 | 0.3 | 0.3/0.13 | - | ss | failed, see below | | | | |
| reference_outputs | 0.5 | 0.15 | 0.15/0.25 | - | tt | 1.200 (running_CO_N) | 0.737 (ramp_011_CO) | 0.603 to 2.083 | yes | 0.466 |
| reference_outputs | 0.5 | 0.15 | 0.15/0.25 | - | ss | 1.080 (running_CO_N) | 0.693 (ramp_110_S_N) | 0.530 to 1.947 | yes | 0.797 |
| reference_outputs | 0.5 | 0.15 | 0.3/0.13 | - | tt | 1.200 (running_CO_N) | 0.737 (ramp_011_CO) | 0.595 to 2.079 | yes | 0.248 |
| reference_outputs | 0.5 | 0.15 | 0.3/0.13 | - | ss | 1.080 (running_CO_N) | 0.693 (ramp_111_S) | 0.520 to 1.943 | yes | 0.423 |
| reference_outputs | 0.5 | 0.3 | 0.15/0.25 | - | tt | 1.200 (running_CO_N) | 0.738 (ramp_011_CO) | 0.614 to 1.981 | yes | 0.470 |
| reference_outputs | 0.5 | 0.3 | 0.15/0.25 | - | ss | 1.080 (running_CO_N) | 0.697 (ramp_110_S_N) | 0.551 to 1.851 | yes | 0.802 |
| reference_outputs | 0.5 | 0.3 | 0.3/0.13 | - | tt | 1.201 (running_CO_N) | 0.737 (ramp_011_CO) | 0.607 to 1.978 | yes | 0.250 |
| reference_outputs | 0.5 | 0.3 | 0.3/0.13 | - | ss | 1.080 (running_CO_N) | 0.697 (ramp_010_S) | 0.541 to 1.849 | yes | 0.419 |
| reference_outputs | 1 | 0.15 | 0.15/0.25 | - | tt | 1.200 (running_CO_N) | 0.759 (ramp_011_CO) | 0.566 to 2.134 | yes | 0.481 |
| reference_outputs | 1 | 0.15 | 0.15/0.25 | - | ss | 1.080 (running_CO_N) | 0.720 (ramp_101_S_N) | 0.494 to 1.994 | yes | 0.828 |
| reference_outputs | 1 | 0.15 | 0.3/0.13 | - | tt | 1.200 (running_CO_N) | 0.759 (ramp_011_CO) | 0.560 to 2.130 | yes | 0.263 |
| reference_outputs | 1 | 0.15 | 0.3/0.13 | - | ss | 1.080 (running_CO_N) | 0.720 (ramp_101_S_N) | 0.486 to 1.990 | yes | 0.427 |
| reference_outputs | 1 | 0.3 | 0.15/0.25 | - | tt | 1.200 (running_CO_N) | 0.762 (ramp_011_CO) | 0.572 to 2.079 | yes | 0.485 |
| reference_outputs | 1 | 0.3 | 0.15/0.25 | - | ss | 1.080 (running_CO_N) | 0.726 (ramp_101_S_N) | 0.510 to 1.944 | yes | 0.835 |
| reference_outputs | 1 | 0.3 | 0.3/0.13 | - | tt | 1.200 (running_CO_N) | 0.762 (ramp_011_CO) | 0.566 to 2.075 | yes | 0.264 |
| reference_outputs | 1 | 0.3 | 0.3/0.13 | - | ss | 1.080 (running_CO_N) | 0.726 (ramp_101_S_N) | 0.503 to 1.940 | yes | 0.432 |
| shared_leaker | 0.5 | 0.15 | 0.15/0.25 | 0.15/1 | tt | 0.776 (dc_000_CO_N) | 0.487 (running_S_N) | 0.714 to 1.080 | no (next 40, restore 40 misses) | 2.706 |
| shared_leaker | 0.5 | 0.15 | 0.15/0.25 | 0.15/1 | ss | failed, see below | | | | |
| shared_leaker | 0.5 | 0.15 | 0.15/0.25 | 0.15/4 | tt | 0.780 (dc_000_CO_N) | 0.490 (running_S_N) | 0.717 to 1.080 | no (next 40, restore 40 misses) | 2.661 |
| shared_leaker | 0.5 | 0.15 | 0.15/0.25 | 0.15/4 | ss | failed, see below | | | | |
| shared_leaker | 0.5 | 0.15 | 0.3/0.13 | 0.15/1 | tt | failed, see below | | | | |
| shared_leaker | 0.5 | 0.15 | 0.3/0.13 | 0.15/1 | ss | failed, see below | | | | |
| shared_leaker | 0.5 | 0.15 | 0.3/0.13 | 0.15/4 | tt | failed, see below | | | | |
| shared_leaker | 0.5 | 0.15 | 0.3/0.13 | 0.15/4 | ss | failed, see below | | | | |
| shared_leaker | 0.5 | 0.3 | 0.15/0.25 | 0.15/1 | tt | 0.787 (hold_CO_N) | 0.499 (running_S_N) | 0.732 to 1.068 | no (next 40, restore 40 misses) | 2.104 |
| shared_leaker | 0.5 | 0.3 | 0.15/0.25 | 0.15/1 | ss | 0.659 (hold_CO_N) | 0.447 (running_S_N) | 0.650 to 0.959 | no (next 40, restore 40 misses) | 5.605 |
| shared_leaker | 0.5 | 0.3 | 0.15/0.25 | 0.15/4 | tt | 0.791 (hold_CO_N) | 0.502 (running_S_N) | 0.734 to 1.068 | no (next 40, restore 40 misses) | 2.039 |
| shared_leaker | 0.5 | 0.3 | 0.15/0.25 | 0.15/4 | ss | 0.666 (hold_CO_N) | 0.451 (running_S_N) | 0.655 to 0.962 | no (next 40, restore 40 misses) | 5.386 |
| shared_leaker | 0.5 | 0.3 | 0.3/0.13 | 0.15/1 | tt | failed, see below | | | | |
| shared_leaker | 0.5 | 0.3 | 0.3/0.13 | 0.15/1 | ss | failed, see below | | | | |
| shared_leaker | 0.5 | 0.3 | 0.3/0.13 | 0.15/4 | tt | failed, see below | | | | |
| shared_leaker | 0.5 | 0.3 | 0.3/0.13 | 0.15/4 | ss | failed, see below | | | | |
| shared_leaker | 1 | 0.15 | 0.15/0.25 | 0.15/1 | tt | 0.802 (hold_CO_N) | 0.520 (running_S_N) | 0.669 to 1.098 | no (next 40, restore 38 misses) | 1.094 |
| shared_leaker | 1 | 0.15 | 0.15/0.25 | 0.15/1 | ss | 0.678 (hold_CO_N) | 0.468 (running_S_N) | 0.587 to 0.966 | no (next 40, restore 42 misses) | 3.046 |
| shared_leaker | 1 | 0.15 | 0.15/0.25 | 0.15/4 | tt | 0.806 (hold_CO_N) | 0.522 (running_S_N) | 0.671 to 1.099 | no (next 40, restore 38 misses) | 1.078 |
| shared_leaker | 1 | 0.15 | 0.15/0.25 | 0.15/4 | ss | failed, see below | | | | |
| shared_leaker | 1 | 0.15 | 0.3/0.13 | 0.15/1 | tt | failed, see below | | | | |
| shared_leaker | 1 | 0.15 | 0.3/0.13 | 0.15/1 | ss | failed, see below | | | | |
| shared_leaker | 1 | 0.15 | 0.3/0.13 | 0.15/4 | tt | failed, see below | | | | |
| shared_leaker | 1 | 0.15 | 0.3/0.13 | 0.15/4 | ss | failed, see below | | | | |
| shared_leaker | 1 | 0.3 | 0.15/0.25 | 0.15/1 | tt | 0.812 (hold_CO_N) | 0.530 (running_S_N) | 0.681 to 1.094 | no (next 40, restore 40 misses) | 0.946 |
| shared_leaker | 1 | 0.3 | 0.15/0.25 | 0.15/1 | ss | 0.694 (hold_CO_N) | 0.484 (running_S_N) | 0.604 to 0.980 | no (next 40, restore 36 misses) | 2.216 |
| shared_leaker | 1 | 0.3 | 0.15/0.25 | 0.15/4 | tt | 0.816 (hold_CO_N) | 0.533 (running_S_N) | 0.682 to 1.095 | no (next 40, restore 40 misses) | 0.930 |
| shared_leaker | 1 | 0.3 | 0.15/0.25 | 0.15/4 | ss | 0.701 (hold_CO_N) | 0.488 (running_S_N) | 0.607 to 0.981 | no (next 40, restore 36 misses) | 2.128 |
| shared_leaker | 1 | 0.3 | 0.3/0.13 | 0.15/1 | tt | failed, see below | | | | |
| shared_leaker | 1 | 0.3 | 0.3/0.13 | 0.15/1 | ss | failed, see below | | | | |
| shared_leaker | 1 | 0.3 | 0.3/0.13 | 0.15/4 | tt | failed, see below | | | | |
| shared_leaker | 1 | 0.3 | 0.3/0.13 | 0.15/4 | ss | failed, see below | | | | |

Failed runs:

- reference s0.5_d0.15_p0.3x0.13 tt: CO after toggle 1 of A: high level -0.0902 V, not more than 10% of VDD above VSS
- reference s0.5_d0.15_p0.3x0.13 ss: CO after toggle 1 of A: high level -0.0772 V, not more than 10% of VDD above VSS
- reference s0.5_d0.3_p0.3x0.13 tt: CO after toggle 1 of A: high level -0.0898 V, not more than 10% of VDD above VSS
- reference s0.5_d0.3_p0.3x0.13 ss: CO after toggle 1 of A: high level -0.0767 V, not more than 10% of VDD above VSS
- reference s1_d0.15_p0.3x0.13 tt: CO after toggle 1 of A: high level -0.0879 V, not more than 10% of VDD above VSS
- reference s1_d0.15_p0.3x0.13 ss: CO after toggle 1 of A: high level -0.0744 V, not more than 10% of VDD above VSS
- reference s1_d0.3_p0.3x0.13 tt: CO after toggle 1 of A: high level -0.0867 V, not more than 10% of VDD above VSS
- reference s1_d0.3_p0.3x0.13 ss: CO after toggle 1 of A: high level -0.073 V, not more than 10% of VDD above VSS
- shared_leaker s0.5_d0.15_p0.15x0.25_k0.15x1 ss: CO after toggle 1 of A: high level 0.0116 V, not more than 10% of VDD above VSS
- shared_leaker s0.5_d0.15_p0.15x0.25_k0.15x4 ss: CO after toggle 1 of A: high level 0.0568 V, not more than 10% of VDD above VSS
- shared_leaker s0.5_d0.15_p0.3x0.13_k0.15x1 tt: CO after toggle 1 of A: high level -0.0962 V, not more than 10% of VDD above VSS
- shared_leaker s0.5_d0.15_p0.3x0.13_k0.15x1 ss: CO after toggle 1 of A: high level -0.0793 V, not more than 10% of VDD above VSS
- shared_leaker s0.5_d0.15_p0.3x0.13_k0.15x4 tt: CO after toggle 1 of A: high level -0.0966 V, not more than 10% of VDD above VSS
- shared_leaker s0.5_d0.15_p0.3x0.13_k0.15x4 ss: CO after toggle 1 of A: high level -0.0799 V, not more than 10% of VDD above VSS
- shared_leaker s0.5_d0.3_p0.3x0.13_k0.15x1 tt: CO after toggle 1 of A: high level -0.0965 V, not more than 10% of VDD above VSS
- shared_leaker s0.5_d0.3_p0.3x0.13_k0.15x1 ss: CO after toggle 1 of A: high level -0.0796 V, not more than 10% of VDD above VSS
- shared_leaker s0.5_d0.3_p0.3x0.13_k0.15x4 tt: CO after toggle 1 of A: high level -0.0969 V, not more than 10% of VDD above VSS
- shared_leaker s0.5_d0.3_p0.3x0.13_k0.15x4 ss: CO after toggle 1 of A: high level -0.0801 V, not more than 10% of VDD above VSS
- shared_leaker s1_d0.15_p0.15x0.25_k0.15x4 ss: the hold differs from the running bench at its end by 885.2 mV at restore_S, more than 5 mV
- shared_leaker s1_d0.15_p0.3x0.13_k0.15x1 tt: CO after toggle 1 of A: high level -0.103 V, not more than 10% of VDD above VSS
- shared_leaker s1_d0.15_p0.3x0.13_k0.15x1 ss: CO after toggle 1 of A: high level -0.0826 V, not more than 10% of VDD above VSS
- shared_leaker s1_d0.15_p0.3x0.13_k0.15x4 tt: CO after toggle 1 of A: high level -0.103 V, not more than 10% of VDD above VSS
- shared_leaker s1_d0.15_p0.3x0.13_k0.15x4 ss: CO after toggle 1 of A: high level -0.0836 V, not more than 10% of VDD above VSS
- shared_leaker s1_d0.3_p0.3x0.13_k0.15x1 tt: CO after toggle 1 of A: high level -0.103 V, not more than 10% of VDD above VSS
- shared_leaker s1_d0.3_p0.3x0.13_k0.15x1 ss: CO after toggle 1 of A: high level -0.0825 V, not more than 10% of VDD above VSS
- shared_leaker s1_d0.3_p0.3x0.13_k0.15x4 tt: CO after toggle 1 of A: high level -0.103 V, not more than 10% of VDD above VSS
- shared_leaker s1_d0.3_p0.3x0.13_k0.15x4 ss: CO after toggle 1 of A: high level -0.0834 V, not more than 10% of VDD above VSS
