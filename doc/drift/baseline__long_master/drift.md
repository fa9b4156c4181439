# Drift of long_master against baseline

Criterion pushout (percent 10.0, settle_fraction 0.1, glitch_fraction 0.1). Every delta is long_master minus baseline, the largest in magnitude over the comparison grid. An arc has drifted when the delta exceeds the threshold of its class, or when it stands on one side only. 5 of 210 arcs drifted.

## Records

| Cell | baseline record | baseline settings | baseline fingerprint | long_master record | long_master settings | long_master fingerprint |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__dfrtp_1 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `cd19182985e49a8403ea6dfdbc40d5778ebcffef5c58083524049ba40ade022b` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `4ad5f204631884644c1f6cc1682710114cd019ce82565617ea1a87a492915a50` |
| sky130_fd_sc_hd__dfxtp_4 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `375b4ba5ad4acca13117061017a3d54fbaa38254881ad66dbeb73635102e5a14` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `eb7daab628fdaa93f3674010315516fe3664827f5a014f5cf152968af3d130ea` |
| sky130_fd_sc_hd__dlclkp_2 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `2c7fbf72c57d8451f1f24bcca5652ae712216639d2427f774d293480006f9d94` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `708e3efc1164ecc7d9be9827bc750adb5fffa5db76a6572dac7ba940613daeb5` |
| sky130_fd_sc_hd__dlxtn_1 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `c2ab3a73f6f660c13c551afb481738336663d7c4bdc7d23910e18aaa52bba8e3` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `087b6f03f1cac5c2bd166302979943f57294fe2646afaff1099410823a4ce887` |
| sky130_fd_sc_hd__edfxtp_1 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `dd0bdf32a71c2fa78991994f4670ce4892e79c0393f5449d3c7206b7041b4a2a` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `7e0c11e0e458fbec2ceeeced3dd5ba7ce7a17cd780d71d4f9ba42828b96d02c6` |
| sky130_fd_sc_hd__sdfxbp_1 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `a5d145f77972aef10946f5902ff697a9818b04bee0c4171d1b5eb40b20aeb3a8` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `0d0a75474597d0d29283eba51bdb03cced7da5839ffefc848c084ab664e146c4` |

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
