# Drift of long_master against baseline

Criterion pushout (percent 10.0, settle_fraction 0.1, glitch_fraction 0.1). Every delta is long_master minus baseline, the largest in magnitude over the comparison grid. An arc has drifted when the delta exceeds the threshold of its class, or when it stands on one side only. 5 of 210 arcs drifted.

## Records

| Cell | baseline record | baseline settings | baseline fingerprint | long_master record | long_master settings | long_master fingerprint |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__dfrtp_1 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `e8d31d94e9e2d33529ba3be6bfe13550e79ac43d0b82640213953096aa4c0c17` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `9eedca5771084f96351a8cb8553206a553cdc7492c7358dfd629fd9df48d6934` |
| sky130_fd_sc_hd__dfxtp_4 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `89515a19393a6a2d2bf6b746a753a3742fe2243cf8e3ffb9e13ad133be5c2755` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `d4408cf79ceab0087a62007e527e5580529ae7fc930eb3877c210fb23677a23a` |
| sky130_fd_sc_hd__dlclkp_2 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `4222f7b0a7aa5431f61436e98bb6b3466480a532868d10a6a8c8de5700a641e0` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `b465b4dc347f7deb4e14e273d40b7148a9f08f5df20f2576e62a5ef9604e2f6b` |
| sky130_fd_sc_hd__dlxtn_1 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `a7530fc1efb90c4225fe9a730049234b1456059fae7647646642b8e593464fe5` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `cdb7d7385bbbaeadd27ad912e9fb6513be24634f37211d659e6470d8251b89db` |
| sky130_fd_sc_hd__edfxtp_1 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `af976b7b9624aeb9f0cead620d6a5d6a3fa087250f1b8534ad1392fa8bec523d` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `c4e7f82d398225bb82b0a109053dfa492d8746a6c724630111c2b5e39c4e21e0` |
| sky130_fd_sc_hd__sdfxbp_1 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `27f93c0abd7b8701b1725743e66afd36f85be688c13487fc7128f3f335b3b8a8` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `c3b51de4866c4865c1fb9460449366d4591fc50ac1c52412ca5006141d697c8e` |

## Thresholds

| Class | Threshold |
| --- | --- |
| setup | 3 ps |
| hold | 3 ps |
| delay | 2 ps |
| slew | 3 ps |
| capacitance | 0.005 fF |

## Arcs

| Cell | Arc | Table | Class | Delta | Point | Threshold | Flag | Note |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__dfrtp_1 | CLK->Q | cell_fall | delay | +0.00 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | CLK->Q | cell_rise | delay | +0.00 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | CLK->Q | fall_transition | slew | +0.00 ps | slew 0.05 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | CLK->Q | rise_transition | slew | +0.00 ps | slew 0.05 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | cell_fall | delay | +0.00 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | fall_transition | slew | +0.00 ps | slew 0.05 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | D:setup_rising(RESET_B) | rise_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | D:setup_rising(RESET_B) | fall_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | D:hold_rising(RESET_B) | rise_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | D:hold_rising(RESET_B) | fall_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=0,RESET_B=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=0,RESET_B=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=0,RESET_B=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=0,RESET_B=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=1,RESET_B=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=1,RESET_B=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=1,RESET_B=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=1,RESET_B=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=0,RESET_B=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=0,RESET_B=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=0,RESET_B=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=0,RESET_B=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=1,RESET_B=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=1,RESET_B=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=1,RESET_B=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=1,RESET_B=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=0,D=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=0,D=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=0,D=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=0,D=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=1,D=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=1,D=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=1,D=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=1,D=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfxtp_4 | CLK->Q | cell_fall | delay | +5.30 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | CLK->Q | cell_rise | delay | +1.14 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__dfxtp_4 | CLK->Q | fall_transition | slew | -0.01 ps | slew 0.5 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__dfxtp_4 | CLK->Q | rise_transition | slew | +0.02 ps | slew 0.05 ns, load 0.05 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__dfxtp_4 | D:setup_rising | rise_constraint | setup | +9.94 ps | clock slew 0.5 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | D:setup_rising | fall_constraint | setup | +22.95 ps | clock slew 0.5 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | D:hold_rising | rise_constraint | hold | -11.41 ps | clock slew 0.5 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | D:hold_rising | fall_constraint | hold | -16.45 ps | clock slew 0.5 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:CLK(D=0) | rise | capacitance | +0.0001 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:CLK(D=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:CLK(D=1) | rise | capacitance | -0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:CLK(D=1) | fall | capacitance | -0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:D(CLK=0) | rise | capacitance | -0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:D(CLK=0) | fall | capacitance | -0.0039 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:D(CLK=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:D(CLK=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | CLK->GCLK | cell_fall | delay | +0.00 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | CLK->GCLK | cell_rise | delay | +0.00 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | CLK->GCLK | fall_transition | slew | +0.00 ps | slew 0.05 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | CLK->GCLK | rise_transition | slew | +0.00 ps | slew 0.05 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | GATE:setup_rising | rise_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | GATE:setup_rising | fall_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | GATE:hold_rising | rise_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | GATE:hold_rising | fall_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:CLK(GATE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:CLK(GATE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:CLK(GATE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:CLK(GATE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:GATE(CLK=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:GATE(CLK=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:GATE(CLK=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:GATE(CLK=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | D->Q | cell_fall | delay | +0.00 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | D->Q | cell_rise | delay | +0.00 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | D->Q | fall_transition | slew | +0.00 ps | slew 0.05 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | D->Q | rise_transition | slew | +0.00 ps | slew 0.05 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N->Q | cell_fall | delay | +0.00 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N->Q | cell_rise | delay | +0.00 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N->Q | fall_transition | slew | +0.00 ps | slew 0.05 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N->Q | rise_transition | slew | +0.00 ps | slew 0.05 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | D:setup_rising | rise_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | D:setup_rising | fall_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | D:hold_rising | rise_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | D:hold_rising | fall_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:D(GATE_N=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:D(GATE_N=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:D(GATE_N=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:D(GATE_N=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:GATE_N(D=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:GATE_N(D=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:GATE_N(D=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:GATE_N(D=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | CLK->Q | cell_fall | delay | +0.00 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | CLK->Q | cell_rise | delay | +0.00 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | CLK->Q | fall_transition | slew | +0.00 ps | slew 0.05 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | CLK->Q | rise_transition | slew | +0.00 ps | slew 0.05 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | D:setup_rising(DE) | rise_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | D:setup_rising(DE) | fall_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | D:hold_rising(DE) | rise_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | D:hold_rising(DE) | fall_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | DE:setup_rising | rise_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | DE:setup_rising | fall_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | DE:hold_rising | rise_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | DE:hold_rising | fall_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=0,DE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=0,DE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=0,DE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=0,DE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=1,DE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=1,DE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=1,DE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=1,DE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=0,DE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=0,DE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=0,DE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=0,DE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=1,DE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=1,DE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=1,DE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=1,DE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=0,D=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=0,D=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=0,D=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=0,D=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=1,D=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=1,D=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=1,D=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=1,D=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q | cell_fall | delay | +0.00 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q | cell_rise | delay | +0.00 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q | fall_transition | slew | +0.00 ps | slew 0.05 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q | rise_transition | slew | +0.00 ps | slew 0.05 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q_N | cell_fall | delay | +0.00 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q_N | cell_rise | delay | +0.00 ps | slew 0.05 ns, load 0.005 pF | 2 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q_N | fall_transition | slew | +0.00 ps | slew 0.05 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q_N | rise_transition | slew | +0.00 ps | slew 0.05 ns, load 0.005 pF | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | D:setup_rising(!SCE) | rise_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | D:setup_rising(!SCE) | fall_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | D:hold_rising(!SCE) | rise_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | D:hold_rising(!SCE) | fall_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCD:setup_rising(SCE) | rise_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCD:setup_rising(SCE) | fall_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCD:hold_rising(SCE) | rise_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCD:hold_rising(SCE) | fall_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:setup_rising(D&!SCD) | rise_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:setup_rising(D&!SCD) | fall_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:hold_rising(D&!SCD) | rise_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:hold_rising(D&!SCD) | fall_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:setup_rising(!D&SCD) | rise_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:setup_rising(!D&SCD) | fall_constraint | setup | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:hold_rising(!D&SCD) | rise_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:hold_rising(!D&SCD) | fall_constraint | hold | +0.00 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=0,SCE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=0,SCE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=0,SCE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=0,SCE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=1,SCE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=1,SCE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=1,SCE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=1,SCE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=0,SCE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=0,SCE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=0,SCE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=0,SCE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=1,SCE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=1,SCE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=1,SCE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=1,SCE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=0,SCE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=0,SCE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=0,SCE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=0,SCE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=1,SCE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=1,SCE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=1,SCE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=1,SCE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=0,SCE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=0,SCE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=0,SCE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=0,SCE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=1,SCE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=1,SCE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=1,SCE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=1,SCE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=0,SCE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=0,SCE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=0,SCE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=0,SCE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=1,SCE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=1,SCE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=1,SCE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=1,SCE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=0,SCE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=0,SCE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=0,SCE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=0,SCE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=1,SCE=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=1,SCE=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=1,SCE=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=1,SCE=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=0,SCD=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=0,SCD=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=0,SCD=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=0,SCD=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=1,SCD=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=1,SCD=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=1,SCD=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=1,SCD=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=0,SCD=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=0,SCD=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=0,SCD=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=0,SCD=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=1,SCD=0) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=1,SCD=0) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=1,SCD=1) | rise | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=1,SCD=1) | fall | capacitance | +0.0000 fF |  | 0.005 fF | ok |  |
