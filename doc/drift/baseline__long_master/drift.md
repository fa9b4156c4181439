# Drift of long_master against baseline

Criterion pushout (percent 10.0, settle_fraction 0.1, glitch_fraction 0.1). Every delta is long_master minus baseline, the largest in magnitude over the comparison grid. An arc has drifted when the delta exceeds the threshold of its class, or when it stands on one side only. 5 of 210 arcs drifted.

## Records

| Cell | baseline record | baseline settings | baseline fingerprint | long_master record | long_master settings | long_master fingerprint |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__dfrtp_1 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `21aeb89e1aa615794e83210c02c5bf9bb46833e76a27381b17ff3a18b57c5c38` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `995abbfdc42a7301ee77f11c2c3098a05c0aa610b409a3b2d62ef49f9a1aeb54` |
| sky130_fd_sc_hd__dfxtp_4 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `ea74152341b43a7986b455296209e77967e8a38b9ff9eabe51d358c2a3ffdbdc` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `62f4bf60edb3f6e20247d65beb9a19c42c3cf35dfd472dcdd67932f4c0382a31` |
| sky130_fd_sc_hd__dlclkp_2 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `8c4fdd94513a11386fdf223f599e6facd229b348f04cfb72958ba89c364e9c9e` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `81f1deba08348a842a3a88f451a16aac703815f63dad34fa8968f853cc7f3657` |
| sky130_fd_sc_hd__dlxtn_1 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `be58f6ea2c4679da85998db4ced089b30baf518abb990cd50549441bcab2c7fc` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `4e8a6c738a0dd271d2e869e60db701d6fbf6b0b64e15dd98501c361fcff65a35` |
| sky130_fd_sc_hd__edfxtp_1 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `a4d9814cca2e19cf236c7efd112c4a01a4c03b946fc8d12b60489f327fcd6d84` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 2.5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `8389d9970e24df5512f5103d44b75e99076bbfbb27f0eb0e0e48aad314310e3b` |
| sky130_fd_sc_hd__sdfxbp_1 | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `a7d89aded9b6831126b679aab4a8fc4a5c6e6642598ce68748c14f1134a8b656` | comparison-only run | tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `f0cd37a82c302239becdafac527469d54dbd6910e257e484320b3e5e1aefbb58` |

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
