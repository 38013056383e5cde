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
| Xring/ENd | 14.850 | 2.081 | 0.140 | yes |
| Xloop/lw00__1 | 6.414 | 11.577 | 1.805 | yes |
| Xcnt/Q7_N | 9.388 | 16.651 | 1.774 | yes |
| Q5 | 11.614 | 20.548 | 1.769 | yes |
| Xloop/lw18 | 12.307 | 21.556 | 1.752 | yes |
| Xloop/lw15 | 7.162 | 12.538 | 1.750 | yes |
| Q4 | 4.266 | 7.441 | 1.744 | yes |
| Xloop/lw04 | 10.090 | 17.570 | 1.741 | yes |
| Q6 | 10.081 | 17.549 | 1.741 | yes |
| Q7 | 12.268 | 21.326 | 1.738 | yes |
| Xcnt/Q4_N | 4.968 | 8.634 | 1.738 | yes |
| Xloop/lw19 | 10.310 | 17.909 | 1.737 | yes |
| OVF | 14.810 | 25.724 | 1.737 | yes |
| Xcnt/Q6_N | 4.419 | 7.662 | 1.734 | yes |
| Xloop/lw00__0 | 3.150 | 5.441 | 1.728 | yes |
| Xcnt/Q2_N | 30.409 | 8.317 | 0.274 | yes |
| TRIM0 | 20.537 | 35.425 | 1.725 | yes |
| TRIM1 | 15.767 | 27.074 | 1.717 | yes |
| Xloop/lw11 | 5.263 | 9.023 | 1.714 | yes |
| Xloop/vote | 5.379 | 9.205 | 1.711 | yes |
| Xloop/lw17 | 11.390 | 19.450 | 1.708 | yes |
| TRIM2 | 18.290 | 31.027 | 1.696 | yes |
| LOCK | 11.273 | 19.050 | 1.690 | yes |
| FREEZE | 2.041 | 3.436 | 1.683 | yes |
| Xcnt/Q0_N | 6.248 | 10.499 | 1.680 | yes |
| Xloop/s_4 | 7.878 | 13.232 | 1.680 | yes |
| Xloop/lw14 | 7.307 | 12.265 | 1.678 | yes |
| Xcnt/Q3_N | 26.694 | 8.645 | 0.324 | yes |
| TRIM4 | 14.393 | 24.106 | 1.675 | yes |
| Xloop/lw12 | 1.867 | 3.114 | 1.668 | yes |
| SMP | 12.497 | 20.839 | 1.668 | yes |
| Xloop/lw09 | 2.456 | 4.083 | 1.662 | yes |
| Xloop/lw07 | 2.463 | 4.088 | 1.660 | yes |
| TRIM3 | 13.257 | 21.992 | 1.659 | yes |
| Xloop/lw00__4 | 2.667 | 4.360 | 1.635 | yes |
| Xloop/lw01 | 2.876 | 4.685 | 1.629 | yes |
| Xcnt/OVF_N | 0.383 | 0.624 | 1.627 | yes |
| Xring/vh14 | 0.647 | 1.053 | 1.626 | yes |
| Xring/vh12 | 0.648 | 1.048 | 1.618 | yes |
| Xloop/lw08 | 13.940 | 22.526 | 1.616 | yes |
| Xring/vh10 | 0.623 | 1.005 | 1.614 | yes |
| Xcnt/Q5_N | 4.065 | 6.492 | 1.597 | yes |
| Xloop/lw16 | 1.776 | 2.835 | 1.596 | yes |
| Xloop/lw06 | 1.568 | 2.503 | 1.596 | yes |
| Xloop/lw05 | 3.247 | 5.151 | 1.586 | yes |
| Xring/vh6 | 0.330 | 0.523 | 1.584 | yes |
| Xloop/lw13 | 1.833 | 2.902 | 1.583 | yes |
| Xring/vh2 | 0.751 | 1.186 | 1.580 | yes |
| Xloop/lw00__2 | 2.514 | 3.964 | 1.577 | yes |
| Xloop/lw23 | 2.259 | 3.514 | 1.555 | yes |
| EN | 37.472 | 58.184 | 1.553 | yes |
| Xloop/lw10 | 1.842 | 2.857 | 1.551 | yes |
| Xring/vh4 | 0.441 | 0.682 | 1.547 | yes |
| RESET_B | 21.413 | 33.004 | 1.541 | yes |
| Q2 | 0.526 | 0.809 | 1.540 | yes |
| Q1 | 0.534 | 0.821 | 1.538 | yes |
| Xloop/lw02 | 2.421 | 3.714 | 1.534 | yes |
| Xloop/lw03 | 1.619 | 2.479 | 1.531 | yes |
| Q0 | 0.542 | 0.828 | 1.527 | yes |
| Xloop/lw00__3 | 2.090 | 3.187 | 1.525 | yes |
| DIR | 3.790 | 5.660 | 1.493 | yes |
| Xring/vo13 | 0.162 | 0.241 | 1.490 | yes |
| Xring/vo11 | 0.161 | 0.240 | 1.485 | yes |
| FLAG | 1.635 | 2.427 | 1.484 | yes |
| Xring/n8 | 1.084 | 1.606 | 1.482 | yes |
| Xloop/lw22 | 2.025 | 2.991 | 1.477 | yes |
| Xring/vo5 | 0.162 | 0.239 | 1.475 | yes |
| Xring/vo3 | 0.160 | 0.236 | 1.475 | yes |
| Xloop/lw21 | 1.304 | 1.904 | 1.460 | yes |
| Xloop/armed | 3.315 | 4.829 | 1.457 | yes |
| Xring/n7 | 0.913 | 1.322 | 1.447 | yes |
| Xring/n13 | 0.855 | 1.218 | 1.424 | yes |
| Xring/n0 | 0.815 | 1.159 | 1.422 | yes |
| Q3 | 1.731 | 2.459 | 1.421 | yes |
| Xring/n1 | 0.921 | 1.295 | 1.406 | yes |
| Xring/n11 | 0.866 | 1.218 | 1.405 | yes |
| Xring/n6 | 0.645 | 0.905 | 1.403 | yes |
| Xring/n5 | 0.768 | 1.067 | 1.389 | yes |
| Xring/RST | 10.136 | 14.034 | 1.385 | yes |
| Xring/n9 | 1.462 | 1.984 | 1.356 | yes |
| Xcnt/Q1_N | 13.474 | 8.760 | 0.650 | yes |
| Xring/n12 | 0.690 | 0.916 | 1.328 | yes |
| Xloop/lw20 | 1.589 | 2.110 | 1.328 | yes |
| Xring/n3 | 0.769 | 1.021 | 1.328 | yes |
| Xring/n14 | 0.628 | 0.819 | 1.304 | yes |
| Xring/n10 | 0.700 | 0.908 | 1.297 | yes |
| Xring/n4 | 0.708 | 0.913 | 1.290 | yes |
| Xring/n2 | 1.271 | 1.634 | 1.285 | yes |
| tapb | 1.270 | 1.563 | 1.230 |  |
| Xring/n15 | 0.870 | 1.038 | 1.194 |  |
| Xring/tap | 0.673 | 0.755 | 1.121 |  |
| Xring/dum | 0.697 | 0.773 | 1.109 |  |
| Xring/x0 | 0.016 | 0.015 | 0.900 |  |
| Xring/x8 | 0.042 | 0.038 | 0.920 |  |
| VDD | 84.965 | 107.394 | 1.264 | yes |
| VSS | 95.911 | 120.815 | 1.260 | yes |

Signal nets: 94, 88 off by more than 25%; summed kpex 516.84 fF, magic 738.31 fF (magic/kpex 1.429).
