# The larger bit run: 10^8 bits per rival, corner and stage

Made by `make bits-large` (`python -m shiver.flows.bits_large_run`), git HEAD recorded with the streams 0baa559dc7ce, 0e7bcc7241c8, 5e1e785ad212, 68c7693ddff0, 68c7693ddff0+dirty, 9fdea97afb38; 87 streams of 100000000 bits. Cost: 15.26 CPU-hours in all (sum of the streams' process time; their wall times sum to 17.00 h; one stream per worker process at a time, one thread each).

Generators (shiver.bitstream, made 10^6 bits at a time): A and B from each corner's noisy ring benches (reports/rival_a_jitter_all.csv, rival_b_jitter_all.csv; post-layout rival_a_postlayout.csv, rival_b_postlayout.json), C the trimmed core with its loop from its noisy races at the settled code (rival_c_jitter_all.csv). C post-layout: not run (the trimmed block has no extracted noisy races yet; listed in spec/unmet.toml).

Checks: SP800-22 §2.1/2.2/2.3/2.12 on each of the 100 sequences, §4.2.1 proportion (at least 97 of 100) and §4.2.2 uniformity (P-value_T >= 0.0001); SP800-90B §6.3 estimators on sequences 0, 33, 66, 99 and on 4 windows of an IID twin of min-entropy H_model; delivered check: an estimator whose mean stream reading lies below the twin's by more than the 99.9% one-sided t bound (99 % over a stream's ten estimators) flags the corner, whose checked figure becomes that reading (else H_model); restart (§3.1.4): 1000 restarts x 1000 samples (A, B: rings started in phase; C: loop from reset, no discard), sanity at alpha 0.01/2000 and row/column estimates >= H_checked/2.

## Generator speed (benchmark: process time of the generation alone, one core)

| rival | stage | streams | bits per CPU-second (least .. most) |
|---|---|---|---|
| A | pre | 27 | 4.96e+05 .. 1.5e+07 |
| A | post | 3 | 4.86e+05 .. 1.32e+07 |
| B | pre | 27 | 4.6e+05 .. 1.06e+07 |
| B | post | 3 | 4.65e+05 .. 9.8e+06 |
| C | pre | 27 | 3.88e+04 .. 2.44e+05 |

## Every stream

| rival | stage | corner | H_min model | checked | flagged | 90B least (stream / twin) | SP800-22 fewest passing of 100 | least P-value_T | after vN: fewest / least P-value_T | ones | vN bias | restart sanity (worst / cutoff) | restart H rows / cols | bit rate |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | pre | mos_tt_1.08V_m40C | 0.6021 | 0.6021 | - | 0.6525 / 0.3931 (compression) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.544911 | 0.000034 | PASS (647 / 724) | 0.653 / 0.704 | 2.743 Mbit/s |
| A | pre | mos_tt_1.08V_27C | 0.8793 | 0.7934 **FAIL** | collision lag | 0.7815 / 0.7090 (compression) | 0 **FAIL** | 6.187e-188 | 2 / 1.722e-179 **FAIL** | 0.523039 | 0.000026 | PASS (580 / 645) | 0.785 / 0.763 | 2.145 Mbit/s |
| A | pre | mos_tt_1.08V_125C | 0.9790 | 0.9790 | - | 0.8322 / 0.8457 (compression) | 0 **FAIL** | 6.187e-188 | 98 / 0.3838 | 0.493254 | 0.000009 | PASS (570 / 577) | 0.838 / 0.846 | 1.603 Mbit/s |
| A | pre | mos_tt_1.20V_m40C | 0.7276 | 0.7276 | - | 0.7590 / 0.5144 (compression) | 0 **FAIL** | 6.187e-188 | 25 / 7.414e-119 **FAIL** | 0.521105 | 0.000081 | PASS (572 / 671) | 0.742 / 0.783 | 3.195 Mbit/s |
| A | pre | mos_tt_1.20V_27C | 0.9118 | 0.7476 **FAIL** | collision lag | 0.7476 / 0.8870 (collision) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.500892 | 0.000158 | PASS (555 / 663) | 0.751 / 0.861 | 2.477 Mbit/s |
| A | pre | mos_tt_1.20V_125C | 0.9493 | 0.9493 | - | 0.8156 / 0.7959 (compression) | 0 **FAIL** | 6.187e-188 | 97 / 0.1223 | 0.482886 | 0.000079 | PASS (569 / 587) | 0.858 / 0.814 | 1.821 Mbit/s |
| A | pre | mos_tt_1.32V_m40C | 0.5342 | 0.4374 **FAIL** | collision lag | 0.4374 / 0.5281 (collision) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.511070 | 0.000134 | PASS (591 / 798) | 0.438 / 0.815 | 3.624 Mbit/s |
| A | pre | mos_tt_1.32V_27C | 0.8319 | 0.6471 **FAIL** | collision lag | 0.6471 / 0.8197 (collision) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.505494 | 0.000026 | PASS (558 / 705) | 0.648 / 0.876 | 2.794 Mbit/s |
| A | pre | mos_tt_1.32V_125C | 0.9671 | 0.9671 | - | 0.8395 / 0.8190 (compression) | 0 **FAIL** | 6.187e-188 | 100 / 0.008266 | 0.490271 | 0.000048 | PASS (561 / 581) | 0.851 / 0.835 | 2.031 Mbit/s |
| A | pre | mos_ss_1.08V_m40C | 0.5325 | 0.5325 | - | 0.5991 / 0.3365 (compression) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.543107 | 0.000029 | PASS (602 / 755) | 0.603 / 0.718 | 2.396 Mbit/s |
| A | pre | mos_ss_1.08V_27C | 0.6761 | 0.6761 | - | 0.6466 / 0.4614 (compression) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.528253 | 0.000039 | PASS (584 / 693) | 0.648 / 0.780 | 1.869 Mbit/s |
| A | pre | mos_ss_1.08V_125C | 0.9442 | 0.8427 **FAIL** | collision lag | 0.8427 / 0.9066 (collision) | 0 **FAIL** | 6.187e-188 | 65 / 8.922e-95 **FAIL** | 0.510313 | 0.000016 | PASS (563 / 626) | 0.816 / 0.825 | 1.413 Mbit/s |
| A | pre | mos_ss_1.20V_m40C | 0.5799 | 0.5799 | - | 0.6221 / 0.5743 (collision) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.539731 | 0.000011 | PASS (591 / 734) | 0.617 / 0.715 | 2.858 Mbit/s |
| A | pre | mos_ss_1.20V_27C | 0.7915 | 0.7915 | - | 0.7252 / 0.5913 (compression) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.525628 | 0.000144 | PASS (584 / 646) | 0.725 / 0.771 | 2.208 Mbit/s |
| A | pre | mos_ss_1.20V_125C | 0.9836 | 0.9836 | - | 0.8570 / 0.8398 (compression) | 0 **FAIL** | 6.187e-188 | 98 / 0.1917 | 0.505030 | 0.000200 | PASS (561 / 575) | 0.881 / 0.898 | 1.634 Mbit/s |
| A | pre | mos_ss_1.32V_m40C | 0.6069 | 0.6069 | - | 0.6306 / 0.3998 (compression) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.511355 | 0.000084 | PASS (592 / 722) | 0.628 / 0.850 | 3.302 Mbit/s |
| A | pre | mos_ss_1.32V_27C | 0.9005 | 0.9005 | - | 0.7980 / 0.7320 (compression) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.496432 | 0.000146 | PASS (569 / 605) | 0.826 / 0.895 | 2.535 Mbit/s |
| A | pre | mos_ss_1.32V_125C | 0.9204 | 0.9204 | - | 0.7873 / 0.7783 (compression) | 0 **FAIL** | 6.187e-188 | 95 / 1.281e-07 **FAIL** | 0.476626 | 0.000038 | PASS (578 / 598) | 0.809 / 0.772 | 1.85 Mbit/s |
| A | pre | mos_ff_1.08V_m40C | 0.8935 | 0.8935 | - | 0.8202 / 0.7319 (compression) | 0 **FAIL** | 6.187e-188 | 91 / 0.0001991 **FAIL** | 0.514023 | 0.000085 | PASS (575 / 608) | 0.799 / 0.825 | 3.09 Mbit/s |
| A | pre | mos_ff_1.08V_27C | 0.9506 | 0.9506 | - | 0.8364 / 0.8082 (compression) | 0 **FAIL** | 6.187e-188 | 95 / 0.001201 **FAIL** | 0.487653 | 0.000182 | PASS (558 / 587) | 0.829 / 0.856 | 2.423 Mbit/s |
| A | pre | mos_ff_1.08V_125C | 0.9529 | 0.9529 | - | 0.8123 / 0.8104 (compression) | 0 **FAIL** | 6.187e-188 | 99 / 0.5544 | 0.483624 | 0.000102 | PASS (571 / 586) | 0.788 / 0.819 | 1.798 Mbit/s |
| A | pre | mos_ff_1.20V_m40C | 0.7030 | 0.7030 | - | 0.6773 / 0.4893 (compression) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.510526 | 0.000038 | PASS (563 / 681) | 0.678 / 0.862 | 3.51 Mbit/s |
| A | pre | mos_ff_1.20V_27C | 0.9670 | 0.9670 | - | 0.8632 / 0.8264 (compression) | 1 **FAIL** | 6.187e-188 | 97 / 0.07572 | 0.502428 | 0.000036 | PASS (552 / 581) | 0.827 / 0.890 | 2.734 Mbit/s |
| A | pre | mos_ff_1.20V_125C | 0.9634 | 0.9634 | - | 0.8296 / 0.8337 (compression) | 0 **FAIL** | 6.187e-188 | 98 / 0.2493 | 0.488602 | 0.000003 | PASS (558 / 582) | 0.839 / 0.834 | 2.006 Mbit/s |
| A | pre | mos_ff_1.32V_m40C | 0.8278 | 0.8278 | - | 0.7697 / 0.6347 (compression) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.481208 | 0.000094 | PASS (574 / 632) | 0.764 / 0.830 | 3.903 Mbit/s |
| A | pre | mos_ff_1.32V_27C | 0.9042 | 0.9042 | - | 0.7765 / 0.7422 (compression) | 0 **FAIL** | 6.187e-188 | 77 / 6.78e-31 **FAIL** | 0.473092 | 0.000146 | PASS (575 / 604) | 0.791 / 0.813 | 3.029 Mbit/s |
| A | pre | mos_ff_1.32V_125C | 0.9177 | 0.9177 | - | 0.7782 / 0.7632 (compression) | 0 **FAIL** | 6.187e-188 | 98 / 0.1626 | 0.471571 | 0.000038 | PASS (580 / 599) | 0.775 / 0.787 | 2.207 Mbit/s |
| B | pre | mos_tt_1.08V_m40C | 0.8996 | 0.8996 | - | 0.7504 / 0.7327 (compression) | 0 **FAIL** | 6.187e-188 | 98 / 0.4012 | 0.469405 | 0.000124 | PASS (584 / 605) | 0.749 / 0.757 | 3.041 Mbit/s |
| B | pre | mos_tt_1.08V_27C | 0.9008 | 0.9008 | - | 0.7462 / 0.7364 (compression) | 0 **FAIL** | 6.187e-188 | 99 / 0.5141 | 0.465620 | 0.000006 | PASS (592 / 605) | 0.738 / 0.764 | 2.364 Mbit/s |
| B | pre | mos_tt_1.08V_125C | 0.9200 | 0.9200 | - | 0.7618 / 0.7652 (compression) | 0 **FAIL** | 6.187e-188 | 98 / 0.1626 | 0.471564 | 0.000014 | PASS (579 / 598) | 0.772 / 0.759 | 1.747 Mbit/s |
| B | pre | mos_tt_1.20V_m40C | 0.8884 | 0.7967 **FAIL** | collision lag | 0.7961 / 0.7189 (compression) | 0 **FAIL** | 6.187e-188 | 5 / 1.141e-183 **FAIL** | 0.480120 | 0.000186 | PASS (568 / 644) | 0.804 / 0.805 | 3.512 Mbit/s |
| B | pre | mos_tt_1.20V_27C | 0.9254 | 0.9254 | - | 0.7711 / 0.7732 (compression) | 0 **FAIL** | 6.187e-188 | 98 / 0.4559 | 0.475758 | 0.000109 | PASS (574 / 596) | 0.796 / 0.795 | 2.712 Mbit/s |
| B | pre | mos_tt_1.20V_125C | 0.9449 | 0.9449 | - | 0.8154 / 0.8199 (compression) | 0 **FAIL** | 6.187e-188 | 98 / 0.006196 | 0.481122 | 0.000101 | PASS (575 / 589) | 0.798 / 0.812 | 1.977 Mbit/s |
| B | pre | mos_tt_1.32V_m40C | 0.8437 | 0.8437 | - | 0.8007 / 0.6533 (compression) | 0 **FAIL** | 6.187e-188 | 2 / 1.141e-183 **FAIL** | 0.489938 | 0.000040 | PASS (565 / 626) | 0.800 / 0.822 | 3.953 Mbit/s |
| B | pre | mos_tt_1.32V_27C | 0.9029 | 0.9029 | - | 0.8204 / 0.7414 (compression) | 0 **FAIL** | 6.187e-188 | 98 / 0.1453 | 0.485235 | 0.000141 | PASS (559 / 604) | 0.803 / 0.805 | 3.041 Mbit/s |
| B | pre | mos_tt_1.32V_125C | 0.9671 | 0.9671 | - | 0.8254 / 0.8242 (compression) | 0 **FAIL** | 6.187e-188 | 97 / 0.2622 | 0.488863 | 0.000066 | PASS (577 / 581) | 0.861 / 0.798 | 2.198 Mbit/s |
| B | pre | mos_ss_1.08V_m40C | 0.9092 | 0.9092 | - | 0.8134 / 0.8741 (collision) | 0 **FAIL** | 6.187e-188 | 11 / 3.202e-171 **FAIL** | 0.492288 | 0.000124 | PASS (569 / 602) | 0.787 / 0.845 | 2.686 Mbit/s |
| B | pre | mos_ss_1.08V_27C | 0.9593 | 0.9593 | - | 0.8264 / 0.8343 (compression) | 0 **FAIL** | 6.187e-188 | 96 / 0.1223 **FAIL** | 0.487752 | 0.000163 | PASS (566 / 584) | 0.810 / 0.827 | 2.088 Mbit/s |
| B | pre | mos_ss_1.08V_125C | 0.9722 | 0.9722 | - | 0.8314 / 0.8414 (compression) | 0 **FAIL** | 6.187e-188 | 98 / 0.1816 | 0.490407 | 0.000127 | PASS (559 / 579) | 0.865 / 0.820 | 1.561 Mbit/s |
| B | pre | mos_ss_1.20V_m40C | 0.9049 | 0.9049 | - | 0.8392 / 0.7419 (compression) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.503166 | 0.000200 | PASS (552 / 603) | 0.814 / 0.874 | 3.177 Mbit/s |
| B | pre | mos_ss_1.20V_27C | 0.9887 | 0.9887 | - | 0.8556 / 0.8528 (compression) | 3 **FAIL** | 6.187e-188 | 96 / 0.08559 **FAIL** | 0.497868 | 0.000041 | PASS (556 / 574) | 0.820 / 0.853 | 2.448 Mbit/s |
| B | pre | mos_ss_1.20V_125C | 0.9971 | 0.9971 | - | 0.8697 / 0.8472 (compression) | 88 **FAIL** | 1.616e-13 | 98 / 0.1917 | 0.499296 | 0.000011 | PASS (557 / 571) | 0.833 / 0.855 | 1.797 Mbit/s |
| B | pre | mos_ss_1.32V_m40C | 0.8437 | 0.8437 | - | 0.8214 / 0.6549 (compression) | 0 **FAIL** | 6.187e-188 | 84 / 1.842e-22 **FAIL** | 0.513254 | 0.000044 | PASS (562 / 626) | 0.811 / 0.850 | 3.644 Mbit/s |
| B | pre | mos_ss_1.32V_27C | 0.9511 | 0.9511 | - | 0.8329 / 0.8261 (compression) | 0 **FAIL** | 6.187e-188 | 85 / 8.753e-43 **FAIL** | 0.507074 | 0.000098 | PASS (559 / 587) | 0.832 / 0.838 | 2.793 Mbit/s |
| B | pre | mos_ss_1.32V_125C | 0.9775 | 0.9775 | - | 0.8449 / 0.8420 (compression) | 0 **FAIL** | 6.187e-188 | 97 / 0.3838 | 0.507232 | 0.000023 | PASS (556 / 578) | 0.853 / 0.809 | 2.025 Mbit/s |
| B | pre | mos_ff_1.08V_m40C | 0.8548 | 0.8548 | - | 0.6843 / 0.6726 (compression) | 0 **FAIL** | 6.187e-188 | 98 / 0.1223 | 0.450655 | 0.000088 | PASS (601 / 622) | 0.682 / 0.685 | 3.362 Mbit/s |
| B | pre | mos_ff_1.08V_27C | 0.8570 | 0.8570 | - | 0.6702 / 0.6719 (compression) | 0 **FAIL** | 6.187e-188 | 99 / 0.2757 | 0.448243 | 0.000031 | PASS (605 / 621) | 0.678 / 0.671 | 2.622 Mbit/s |
| B | pre | mos_ff_1.08V_125C | 0.8838 | 0.8838 | - | 0.7127 / 0.7084 (compression) | 0 **FAIL** | 6.187e-188 | 98 / 0.4012 | 0.458172 | 0.000079 | PASS (598 / 611) | 0.716 / 0.705 | 1.923 Mbit/s |
| B | pre | mos_ff_1.20V_m40C | 0.8633 | 0.8633 | - | 0.7266 / 0.6829 (compression) | 0 **FAIL** | 6.187e-188 | 83 / 2.592e-30 **FAIL** | 0.460395 | 0.000201 | PASS (591 / 619) | 0.708 / 0.715 | 3.79 Mbit/s |
| B | pre | mos_ff_1.20V_27C | 0.8807 | 0.8807 | - | 0.7115 / 0.7108 (compression) | 0 **FAIL** | 6.187e-188 | 97 / 0.06282 | 0.458023 | 0.000111 | PASS (591 / 612) | 0.717 / 0.723 | 2.942 Mbit/s |
| B | pre | mos_ff_1.20V_125C | 0.9085 | 0.9085 | - | 0.7404 / 0.7579 (compression) | 0 **FAIL** | 6.187e-188 | 99 / 0.006661 | 0.467633 | 0.000080 | PASS (588 / 602) | 0.750 / 0.762 | 2.139 Mbit/s |
| B | pre | mos_ff_1.32V_m40C | 0.8205 | 0.7593 **FAIL** | collision | 0.7484 / 0.6247 (compression) | 0 **FAIL** | 6.187e-188 | 10 / 4.387e-163 **FAIL** | 0.469892 | 0.000085 | PASS (589 / 659) | 0.758 / 0.757 | 4.187 Mbit/s |
| B | pre | mos_ff_1.32V_27C | 0.8666 | 0.8666 | - | 0.7489 / 0.6871 (compression) | 0 **FAIL** | 6.187e-188 | 93 / 8.259e-06 **FAIL** | 0.466965 | 0.000099 | PASS (583 / 618) | 0.732 / 0.767 | 3.242 Mbit/s |
| B | pre | mos_ff_1.32V_125C | 0.9312 | 0.9312 | - | 0.7830 / 0.7925 (compression) | 0 **FAIL** | 6.187e-188 | 96 / 0.1917 **FAIL** | 0.475672 | 0.000083 | PASS (592 / 594) | 0.775 / 0.780 | 2.345 Mbit/s |
| C | pre | mos_tt_1.08V_m40C | 0.9943 | 0.9943 | - | 0.8380 / 0.8408 (compression) | 98 | 0.06688 | 98 / 0.08559 | 0.500070 | 0.000037 | PASS (556 / 572) | 0.848 / 0.863 | 1.143 Mbit/s |
| C | pre | mos_tt_1.08V_27C | 0.9997 | 0.9997 | - | 0.8624 / 0.8489 (compression) | 98 | 0.04872 | 99 / 0.1223 | 0.499944 | 0.000184 | FAIL (598 / 570) | 0.831 / 0.865 | 1.143 Mbit/s |
| C | pre | mos_tt_1.08V_125C | 0.9998 | 0.9998 | - | 0.8429 / 0.8414 (compression) | 98 | 0.1296 | 98 / 0.2622 | 0.499999 | 0.000068 | PASS (551 / 570) | 0.866 / 0.814 | 1.143 Mbit/s |
| C | pre | mos_tt_1.20V_m40C | 0.9784 | 0.9784 | - | 0.8574 / 0.8451 (compression) | 30 **FAIL** | 2.704e-151 | 84 / 7.144e-07 **FAIL** | 0.497669 | 0.000049 | PASS (554 / 577) | 0.819 / 0.863 | 1.143 Mbit/s |
| C | pre | mos_tt_1.20V_27C | 0.9995 | 0.9995 | - | 0.8418 / 0.8386 (compression) | 99 | 0.1025 | 99 / 0.3669 | 0.499946 | 0.000002 | FAIL (604 / 570) | 0.843 / 0.873 | 1.143 Mbit/s |
| C | pre | mos_tt_1.20V_125C | 0.9891 | 0.9891 | - | 0.8474 / 0.8590 (compression) | 55 **FAIL** | 1.099e-51 | 94 / 2.346e-06 **FAIL** | 0.501567 | 0.000066 | PASS (564 / 574) | 0.880 / 0.882 | 1.143 Mbit/s |
| C | pre | mos_tt_1.32V_m40C | 0.8927 | 0.8927 | - | 0.8589 / 0.7283 (compression) | 91 **FAIL** | 4.611e-10 | 99 / 0.1025 | 0.499417 | 0.000087 | PASS (552 / 608) | 0.828 / 0.839 | 1.143 Mbit/s |
| C | pre | mos_tt_1.32V_27C | 0.9998 | 0.9998 | - | 0.8783 / 0.8421 (compression) | 98 | 0.4373 | 96 / 0.1088 **FAIL** | 0.499968 | 0.000048 | PASS (556 / 570) | 0.865 / 0.835 | 1.143 Mbit/s |
| C | pre | mos_tt_1.32V_125C | 0.9940 | 0.9940 | - | 0.8576 / 0.8330 (compression) | 73 **FAIL** | 1.19e-17 | 97 / 0.006661 | 0.499216 | 0.000133 | PASS (555 / 572) | 0.810 / 0.819 | 1.143 Mbit/s |
| C | pre | mos_ss_1.08V_m40C | 0.9939 | 0.9939 | - | 0.8544 / 0.8566 (compression) | 76 **FAIL** | 3.087e-28 | 97 / 0.1296 | 0.499171 | 0.000048 | FAIL (586 / 572) | 0.878 / 0.833 | 1.143 Mbit/s |
| C | pre | mos_ss_1.08V_27C | 0.9988 | 0.9988 | - | 0.8576 / 0.8648 (compression) | 96 **FAIL** | 0.06688 | 97 / 0.1223 | 0.500205 | 0.000074 | PASS (554 / 570) | 0.898 / 0.853 | 1.143 Mbit/s |
| C | pre | mos_ss_1.08V_125C | 0.9977 | 0.9977 | - | 0.8485 / 0.8430 (compression) | 98 | 0.5544 | 98 / 0.3505 | 0.500021 | 0.000012 | PASS (550 / 571) | 0.853 / 0.835 | 1.143 Mbit/s |
| C | pre | mos_ss_1.20V_m40C | 0.9982 | 0.9982 | - | 0.8724 / 0.8513 (compression) | 99 | 0.475 | 97 / 0.08052 | 0.499817 | 0.000096 | PASS (554 / 570) | 0.828 / 0.830 | 1.143 Mbit/s |
| C | pre | mos_ss_1.20V_27C | 0.8653 | 0.8653 | - | 0.8461 / 0.6866 (compression) | 5 **FAIL** | 1.902e-179 | 98 / 0.1154 | 0.505149 | 0.000034 | PASS (563 / 618) | 0.850 / 0.840 | 1.143 Mbit/s |
| C | pre | mos_ss_1.20V_125C | 0.9998 | 0.9998 | - | 0.8405 / 0.8476 (compression) | 98 | 0.003712 | 98 / 0.2023 | 0.499973 | 0.000094 | PASS (560 / 570) | 0.852 / 0.835 | 1.143 Mbit/s |
| C | pre | mos_ss_1.32V_m40C | 0.9930 | 0.9930 | - | 0.8479 / 0.8355 (compression) | 67 **FAIL** | 4.583e-49 | 94 / 0.001628 **FAIL** | 0.501138 | 0.000050 | PASS (555 / 572) | 0.851 / 0.850 | 1.143 Mbit/s |
| C | pre | mos_ss_1.32V_27C | 1.0000 | 1.0000 | - | 0.8457 / 0.8507 (compression) | 97 | 0.09094 | 96 / 0.3838 **FAIL** | 0.500059 | 0.000030 | PASS (562 / 570) | 0.885 / 0.855 | 1.143 Mbit/s |
| C | pre | mos_ss_1.32V_125C | 0.9984 | 0.9984 | - | 0.8614 / 0.8629 (compression) | 88 **FAIL** | 7.144e-07 | 98 / 0.05194 | 0.499785 | 0.000004 | PASS (552 / 570) | 0.897 / 0.842 | 1.143 Mbit/s |
| C | pre | mos_ff_1.08V_m40C | 0.9996 | 0.9996 | - | 0.8462 / 0.8540 (compression) | 98 | 0.06688 | 98 / 0.03081 | 0.500009 | 0.000008 | PASS (563 / 570) | 0.830 / 0.835 | 1.143 Mbit/s |
| C | pre | mos_ff_1.08V_27C | 0.9991 | 0.9991 | - | 0.8648 / 0.8697 (compression) | 95 **FAIL** | 0.02882 | 98 / 0.2023 | 0.499891 | 0.000058 | PASS (557 / 570) | 0.848 / 0.842 | 1.143 Mbit/s |
| C | pre | mos_ff_1.08V_125C | 0.8909 | 0.8909 | - | 0.8646 / 0.7180 (compression) | 99 | 0.1223 | 98 / 0.1626 | 0.500199 | 0.000105 | PASS (552 / 609) | 0.857 / 0.832 | 1.143 Mbit/s |
| C | pre | mos_ff_1.20V_m40C | 0.9996 | 0.9996 | - | 0.8670 / 0.8550 (compression) | 99 | 0.2757 | 96 / 0.07572 **FAIL** | 0.500017 | 0.000111 | PASS (556 / 570) | 0.867 / 0.877 | 1.143 Mbit/s |
| C | pre | mos_ff_1.20V_27C | 0.9995 | 0.9995 | - | 0.8502 / 0.8670 (compression) | 99 | 0.08559 | 99 / 0.3191 | 0.499929 | 0.000085 | PASS (551 / 570) | 0.837 / 0.880 | 1.143 Mbit/s |
| C | pre | mos_ff_1.20V_125C | 0.9307 | 0.9307 | - | 0.8556 / 0.7900 (compression) | 29 **FAIL** | 3.942e-167 | 97 / 0.2757 | 0.498426 | 0.000084 | PASS (567 / 594) | 0.826 / 0.872 | 1.143 Mbit/s |
| C | pre | mos_ff_1.32V_m40C | 0.9995 | 0.9995 | - | 0.8530 / 0.8548 (compression) | 97 | 0.5341 | 97 / 0.1223 | 0.500064 | 0.000061 | FAIL (583 / 570) | 0.834 / 0.849 | 1.143 Mbit/s |
| C | pre | mos_ff_1.32V_27C | 1.0000 | 1.0000 | - | 0.8773 / 0.8735 (compression) | 96 **FAIL** | 0.1719 | 99 / 0.07572 | 0.499961 | 0.000230 | PASS (551 / 570) | 0.835 / 0.856 | 1.143 Mbit/s |
| C | pre | mos_ff_1.32V_125C | 0.9447 | 0.9447 | - | 0.8825 / 0.8041 (compression) | 85 **FAIL** | 1.217e-16 | 98 / 0.2757 | 0.499318 | 0.000156 | PASS (556 / 589) | 0.839 / 0.838 | 1.143 Mbit/s |
| A | post | mos_tt_1.20V_27C | 0.2625 | 0.2625 | - | 0.3465 / 0.1507 (compression) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.503067 | 0.000038 | PASS (612 / 883) | 0.346 / 0.909 | 1.884 Mbit/s |
| A | post | mos_ss_1.08V_125C | 0.4463 | 0.4463 | - | 0.5469 / 0.2717 (compression) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.510900 | 0.000076 | PASS (562 / 794) | 0.545 / 0.827 | 1.053 Mbit/s |
| A | post | mos_ff_1.32V_m40C | 0.0891 | 0.0891 | - | 0.3817 / 0.0509 (compression) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.469998 | 0.000062 | PASS (905 / 970) | 0.383 / 0.382 | 3.034 Mbit/s |
| B | post | mos_tt_1.20V_27C | 0.7783 | 0.7783 | - | 0.7636 / 0.5730 (compression) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.479341 | 0.000077 | PASS (568 / 651) | 0.789 / 0.835 | 2.231 Mbit/s |
| B | post | mos_ss_1.08V_125C | 0.8933 | 0.8933 | - | 0.8633 / 0.7302 (compression) | 0 **FAIL** | 6.187e-188 | 98 / 0.5544 | 0.492980 | 0.000327 | PASS (573 / 608) | 0.838 / 0.840 | 1.264 Mbit/s |
| B | post | mos_ff_1.32V_m40C | 0.5595 | 0.5315 **FAIL** | collision lag | 0.5315 / 0.5543 (collision) | 0 **FAIL** | 6.187e-188 | 0 / 6.187e-188 **FAIL** | 0.473464 | 0.000144 | PASS (586 / 755) | 0.535 / 0.784 | 3.509 Mbit/s |

## Estimators at the slowest corner (mos_ss_1.08V_125C), pre-layout: stream mean / twin mean, bound

| estimator | A | B | C |
|---|---|---|---|
| mcv | 0.9664 / 0.9409, 0.0035 | 0.9695 / 0.9693, 0.0027 | 0.9958 / 0.9937, 0.0035 |
| collision | 0.8427 / 0.9066, 0.0357 **flagged** | 0.9008 / 0.9041, 0.0569 | 0.9023 / 0.9141, 0.0679 |
| markov | 0.9580 / 0.9456, 0.0063 | 0.9729 / 0.9726, 0.0055 | 0.9986 / 0.9964, 0.0061 |
| compression | 0.8590 / 0.8104, 0.0829 | 0.8314 / 0.8414, 0.0417 | 0.8485 / 0.8430, 0.0762 |
| t_tuple | 0.9197 / 0.9108, 0.0344 | 0.9243 / 0.9186, 0.0241 | 0.9288 / 0.9230, 0.0335 |
| lrs | 0.9920 / 0.9642, 0.0664 | 0.9948 / 0.9924, 0.0083 | 0.9826 / 0.9839, 0.0452 |
| multi_mcw | 0.9780 / 0.9467, 0.0053 | 0.9817 / 0.9809, 0.0050 | 0.9954 / 0.9964, 0.0064 |
| lag | 0.9843 / 0.9933, 0.0061 **flagged** | 0.9959 / 0.9961, 0.0036 | 0.9960 / 0.9957, 0.0052 |
| multi_mmc | 0.9668 / 0.9411, 0.0033 | 0.9700 / 0.9696, 0.0029 | 0.9960 / 0.9953, 0.0060 |
| lz78y | 0.9666 / 0.9410, 0.0034 | 0.9696 / 0.9695, 0.0028 | 0.9977 / 0.9947, 0.0039 |

The spec row min_entropy (>= 0.9) is held to every stream's checked figure: at the slowest corner (the datasheet's column) and the least over each rival's corners (spec/unmet.toml scope 'large pre' / 'large post').
