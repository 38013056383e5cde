# Two extractors, net by net

Written by `python -m shiver.flows.extraction --tables`: for every net of each core's schematic outside the kit cells, the total capacitance (ground and coupling, each capacitor on both its ends) that klayout-pex 2.5D (CC mode, `make <core>-pex`) and Magic (kit tech file, flattened copy, cthresh 0; shiver.magic_pex) extract from the same GDS; nets paired with the schematic transistor by transistor (shiver.netpair).  Off: the two differ by more than 25% (spec extraction_second.tolerance).

### rival_a

| net | kpex fF | magic fF | magic/kpex | off by > 25% |
|---|---|---|---|---|
| S0_x | 5.163 | 9.060 | 1.755 | yes |
| clkb | 17.167 | 30.086 | 1.753 | yes |
| m1 | 13.578 | 23.673 | 1.744 | yes |
| clk | 16.250 | 28.137 | 1.732 | yes |
| m3 | 2.090 | 3.556 | 1.701 | yes |
| s3q | 3.114 | 5.288 | 1.698 | yes |
| d | 2.123 | 3.600 | 1.696 | yes |
| s1q | 6.801 | 11.466 | 1.686 | yes |
| F0_x | 1.114 | 1.857 | 1.667 | yes |
| CLKO | 3.734 | 6.161 | 1.650 | yes |
| EN | 23.922 | 39.292 | 1.643 | yes |
| f0 | 3.808 | 6.228 | 1.636 | yes |
| m2 | 7.432 | 12.124 | 1.631 | yes |
| cb3 | 9.691 | 15.712 | 1.621 | yes |
| f1 | 2.313 | 3.737 | 1.616 | yes |
| Q | 3.888 | 6.261 | 1.610 | yes |
| s1 | 21.975 | 35.349 | 1.609 | yes |
| qb | 7.298 | 11.687 | 1.602 | yes |
| cb2 | 2.208 | 3.529 | 1.598 | yes |
| cb1 | 2.521 | 4.000 | 1.587 | yes |
| cb4 | 5.929 | 9.263 | 1.563 | yes |
| s2 | 15.055 | 22.683 | 1.507 | yes |
| f2 | 4.494 | 6.694 | 1.490 | yes |
| s0 | 17.631 | 26.251 | 1.489 | yes |
| VDD | 22.036 | 23.602 | 1.071 |  |
| VSS | 60.885 | 69.665 | 1.144 |  |

Signal nets: 24, 24 off by more than 25%; summed kpex 199.30 fF, magic 325.70 fF (magic/kpex 1.634).

### rival_b

| net | kpex fF | magic fF | magic/kpex | off by > 25% |
|---|---|---|---|---|
| XC/q0n | 0.000 | 0.591 | inf | yes |
| XC/q1n | 0.000 | 0.595 | inf | yes |
| XC/q2n | 0.000 | 0.595 | inf | yes |
| XC/q3n | 0.000 | 0.591 | inf | yes |
| XC/q4n | 0.000 | 0.592 | inf | yes |
| XC/x03 | 7.318 | 2.459 | 0.336 | yes |
| XC/q3 | 6.752 | 10.871 | 1.610 | yes |
| CLK | 13.414 | 21.219 | 1.582 | yes |
| XC/q4 | 3.921 | 6.061 | 1.546 | yes |
| f3 | 2.553 | 3.913 | 1.532 | yes |
| f1 | 3.011 | 4.537 | 1.507 | yes |
| f4 | 3.037 | 4.556 | 1.500 | yes |
| BIT | 2.694 | 4.015 | 1.491 | yes |
| f2 | 3.831 | 5.608 | 1.464 | yes |
| XB/cn | 1.165 | 1.689 | 1.449 | yes |
| s1 | 7.997 | 11.584 | 1.449 | yes |
| XB/a0b | 0.698 | 0.992 | 1.421 | yes |
| XC/x23 | 2.493 | 3.537 | 1.419 | yes |
| s0 | 9.256 | 12.918 | 1.396 | yes |
| XB/a1b | 1.201 | 1.637 | 1.363 | yes |
| XC/q0 | 5.382 | 3.468 | 0.644 | yes |
| f0 | 1.923 | 2.598 | 1.351 | yes |
| XC/q2 | 3.217 | 4.314 | 1.341 | yes |
| XC/q1 | 14.535 | 11.752 | 0.809 |  |
| s2 | 3.914 | 4.639 | 1.185 |  |
| s3 | 3.971 | 4.654 | 1.172 |  |
| s4 | 7.837 | 8.794 | 1.122 |  |
| XC/x01 | 15.904 | 14.298 | 0.899 |  |
| XB/m2 | 0.077 | 0.070 | 0.909 |  |
| VDD | 36.042 | 43.025 | 1.194 |  |
| VSS | 56.958 | 67.981 | 1.194 |  |

Signal nets: 29, 23 off by more than 25%; summed kpex 126.10 fF, magic 153.15 fF (magic/kpex 1.214).

### rival_c_block

| net | kpex fF | magic fF | magic/kpex | off by > 25% |
|---|---|---|---|---|
| Xloop/lw00__1 | 6.389 | 11.577 | 1.812 | yes |
| Xcnt/Q0_N | 5.797 | 10.499 | 1.811 | yes |
| Xcnt/Q7_N | 9.317 | 16.651 | 1.787 | yes |
| Q5 | 11.508 | 20.548 | 1.786 | yes |
| Xloop/lw15 | 7.066 | 12.538 | 1.774 | yes |
| Xloop/lw18 | 12.185 | 21.556 | 1.769 | yes |
| Xcnt/Q1_N | 4.963 | 8.760 | 1.765 | yes |
| Xcnt/Q4_N | 4.894 | 8.634 | 1.764 | yes |
| Q4 | 4.219 | 7.441 | 1.764 | yes |
| Xcnt/Q6_N | 4.348 | 7.662 | 1.762 | yes |
| Q6 | 9.978 | 17.549 | 1.759 | yes |
| OVF | 14.689 | 25.724 | 1.751 | yes |
| Xcnt/Q2_N | 4.752 | 8.317 | 1.750 | yes |
| Xloop/lw11 | 5.156 | 9.023 | 1.750 | yes |
| Q7 | 12.189 | 21.326 | 1.750 | yes |
| Xloop/lw04 | 10.046 | 17.570 | 1.749 | yes |
| Xloop/lw19 | 10.259 | 17.909 | 1.746 | yes |
| TRIM0 | 20.297 | 35.425 | 1.745 | yes |
| Xloop/lw00__0 | 3.127 | 5.441 | 1.740 | yes |
| Xloop/lw17 | 11.212 | 19.450 | 1.735 | yes |
| TRIM1 | 15.656 | 27.074 | 1.729 | yes |
| Xring/RST | 8.131 | 14.034 | 1.726 | yes |
| Xloop/vote | 5.355 | 9.205 | 1.719 | yes |
| TRIM2 | 18.059 | 31.027 | 1.718 | yes |
| LOCK | 11.117 | 19.050 | 1.714 | yes |
| SMP | 12.183 | 20.839 | 1.711 | yes |
| Xloop/s_4 | 7.740 | 13.232 | 1.710 | yes |
| Xloop/lw14 | 7.182 | 12.265 | 1.708 | yes |
| Xloop/lw12 | 1.827 | 3.114 | 1.705 | yes |
| FREEZE | 2.020 | 3.436 | 1.701 | yes |
| TRIM4 | 14.326 | 24.106 | 1.683 | yes |
| Xloop/lw09 | 2.427 | 4.083 | 1.682 | yes |
| Xcnt/Q3_N | 5.140 | 8.645 | 1.682 | yes |
| TRIM3 | 13.138 | 21.992 | 1.674 | yes |
| Xloop/lw07 | 2.442 | 4.088 | 1.674 | yes |
| Xloop/lw01 | 2.827 | 4.685 | 1.657 | yes |
| Xloop/lw05 | 3.115 | 5.151 | 1.654 | yes |
| Xloop/lw00__4 | 2.641 | 4.360 | 1.651 | yes |
| Xloop/lw08 | 13.661 | 22.526 | 1.649 | yes |
| Xloop/lw06 | 1.524 | 2.503 | 1.643 | yes |
| Xloop/lw16 | 1.731 | 2.835 | 1.638 | yes |
| Xcnt/Q5_N | 3.989 | 6.492 | 1.627 | yes |
| Xcnt/OVF_N | 0.383 | 0.624 | 1.627 | yes |
| Xring/vh14 | 0.647 | 1.053 | 1.626 | yes |
| Xring/vh12 | 0.648 | 1.048 | 1.618 | yes |
| Xring/vh10 | 0.623 | 1.005 | 1.614 | yes |
| Xloop/lw13 | 1.804 | 2.902 | 1.609 | yes |
| Xloop/lw03 | 1.546 | 2.479 | 1.604 | yes |
| Xloop/lw00__2 | 2.475 | 3.964 | 1.602 | yes |
| Xloop/lw23 | 2.212 | 3.514 | 1.589 | yes |
| Xloop/lw02 | 2.341 | 3.714 | 1.586 | yes |
| Xring/vh6 | 0.330 | 0.523 | 1.584 | yes |
| Xring/vh2 | 0.751 | 1.186 | 1.580 | yes |
| EN | 36.917 | 58.184 | 1.576 | yes |
| Xloop/lw10 | 1.813 | 2.857 | 1.576 | yes |
| RESET_B | 21.150 | 33.004 | 1.560 | yes |
| Xring/vh4 | 0.441 | 0.682 | 1.547 | yes |
| Xloop/lw00__3 | 2.066 | 3.187 | 1.543 | yes |
| Q2 | 0.526 | 0.809 | 1.540 | yes |
| Q1 | 0.534 | 0.821 | 1.538 | yes |
| Q0 | 0.542 | 0.828 | 1.527 | yes |
| Xloop/lw21 | 1.252 | 1.904 | 1.520 | yes |
| DIR | 3.733 | 5.660 | 1.516 | yes |
| Xloop/lw22 | 1.980 | 2.991 | 1.511 | yes |
| Xring/ENd | 1.383 | 2.081 | 1.505 | yes |
| Xloop/armed | 3.235 | 4.829 | 1.493 | yes |
| Xring/vo13 | 0.162 | 0.241 | 1.490 | yes |
| FLAG | 1.633 | 2.427 | 1.486 | yes |
| Xring/vo11 | 0.161 | 0.240 | 1.485 | yes |
| Xring/n8 | 1.084 | 1.606 | 1.482 | yes |
| Xring/vo5 | 0.162 | 0.239 | 1.475 | yes |
| Xring/vo3 | 0.160 | 0.236 | 1.475 | yes |
| Xring/n7 | 0.913 | 1.322 | 1.447 | yes |
| Q3 | 1.706 | 2.459 | 1.441 | yes |
| Xring/n13 | 0.855 | 1.218 | 1.424 | yes |
| Xring/n0 | 0.815 | 1.159 | 1.422 | yes |
| Xring/n1 | 0.921 | 1.295 | 1.406 | yes |
| Xring/n11 | 0.866 | 1.218 | 1.405 | yes |
| Xring/n6 | 0.645 | 0.905 | 1.403 | yes |
| Xring/n5 | 0.768 | 1.067 | 1.389 | yes |
| tapb | 1.131 | 1.563 | 1.382 | yes |
| Xloop/lw20 | 1.540 | 2.110 | 1.370 | yes |
| Xring/n9 | 1.462 | 1.984 | 1.356 | yes |
| Xring/n12 | 0.690 | 0.916 | 1.328 | yes |
| Xring/n3 | 0.769 | 1.021 | 1.328 | yes |
| Xring/tap | 0.577 | 0.755 | 1.308 | yes |
| Xring/n14 | 0.628 | 0.819 | 1.304 | yes |
| Xring/dum | 0.594 | 0.773 | 1.300 | yes |
| Xring/n10 | 0.700 | 0.908 | 1.297 | yes |
| Xring/n4 | 0.708 | 0.913 | 1.290 | yes |
| Xring/n2 | 1.271 | 1.634 | 1.285 | yes |
| Xring/n15 | 0.870 | 1.038 | 1.194 |  |
| Xring/x0 | 0.016 | 0.015 | 0.900 |  |
| Xring/x8 | 0.042 | 0.038 | 0.920 |  |
| VDD | 78.262 | 107.394 | 1.372 | yes |
| VSS | 90.501 | 120.815 | 1.335 | yes |

Signal nets: 94, 91 off by more than 25%; summed kpex 439.80 fF, magic 738.31 fF (magic/kpex 1.679).
