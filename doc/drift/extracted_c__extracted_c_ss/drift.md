# Drift of extracted_c_ss against extracted_c

Criterion pushout (percent 10.0, settle_fraction 0.1, glitch_fraction 0.1). Every delta is extracted_c_ss minus extracted_c, the largest in magnitude over the comparison grid. An arc has drifted when the delta exceeds the threshold of its class, or when it stands on one side only. 210 of 210 arcs drifted.

## Records

| Cell | extracted_c record | extracted_c settings | extracted_c fingerprint | extracted_c_ss record | extracted_c_ss settings | extracted_c_ss fingerprint |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__dfrtp_1 | full run | tt, extracted_c, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `b2a77d58466e4d82447a60557f48160b21242fe4d4d85e71294096f886cfc35b` | comparison-only run | ss, extracted_c, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `adfd3bedecfe3e5bcb967d165065d3c4b87a583aae0986a75df5247c09272147` |
| sky130_fd_sc_hd__dfxtp_4 | full run | tt, extracted_c, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `d2b14aa9601fe46792361ea2395e216ff10becd9ddd6366219b7882000069b78` | comparison-only run | ss, extracted_c, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `644f191dde024147ce6c5746f0d9aa2a1221519bb284a1e1fe826347603f1887` |
| sky130_fd_sc_hd__dlclkp_2 | full run | tt, extracted_c, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `996ad90f44bfc21b41c50396c47fcd6fba6c4cd94354a62d1aa7f10775ad7ee6` | comparison-only run | ss, extracted_c, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `0b882015787be7e9f4dbb6fdb4fc6baa9d099ec356221f15390569da233fcd94` |
| sky130_fd_sc_hd__dlxtn_1 | full run | tt, extracted_c, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `54ec0be4ee82469f6765f5b09128b1e98270d85aa35edb677f17b8b8f7b8ca10` | comparison-only run | ss, extracted_c, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `b2037eb413d49f508a158c3af3bc2277fe8521ab26d22cea5bf7af1ad0cb9bc4` |
| sky130_fd_sc_hd__edfxtp_1 | comparison-only run | tt, extracted_c, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `85b8eb55729f4f74d72494af400af0bf3c7e2725bd8ee312f88b6f838024be07` | comparison-only run | ss, extracted_c, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `078c578d7d90c3a620f261f1602b7af8dde4ec98fe54ea9a037560c0e8ecfe8a` |
| sky130_fd_sc_hd__sdfxbp_1 | full run | tt, extracted_c, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `1778e314e401bd112e56f0fa91db9efeba6bcfd5e37f6481a6768ff6f37cbd3e` | comparison-only run | ss, extracted_c, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice | `f558221e33da0a59e89cdba67cc1604d30065da305f381d21d6c1dbf0af470b7` |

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
| sky130_fd_sc_hd__dfrtp_1 | CLK->Q | cell_fall | delay | +425.31 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | CLK->Q | cell_rise | delay | +440.25 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | CLK->Q | fall_transition | slew | +124.38 ps | slew 0.5 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | CLK->Q | rise_transition | slew | +200.90 ps | slew 0.05 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | cell_fall | delay | +234.13 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | fall_transition | slew | +129.10 ps | slew 0.5 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | D:setup_rising(RESET_B) | rise_constraint | setup | +124.02 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | D:setup_rising(RESET_B) | fall_constraint | setup | +115.78 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | D:hold_rising(RESET_B) | rise_constraint | hold | -78.63 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | D:hold_rising(RESET_B) | fall_constraint | hold | -47.54 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=0,RESET_B=0) | rise | capacitance | -0.0425 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=0,RESET_B=0) | fall | capacitance | -0.0388 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=0,RESET_B=1) | rise | capacitance | -0.0427 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=0,RESET_B=1) | fall | capacitance | -0.0386 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=1,RESET_B=0) | rise | capacitance | -0.0487 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=1,RESET_B=0) | fall | capacitance | -0.0356 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=1,RESET_B=1) | rise | capacitance | -0.0428 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:CLK(D=1,RESET_B=1) | fall | capacitance | -0.0386 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=0,RESET_B=0) | rise | capacitance | -0.0461 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=0,RESET_B=0) | fall | capacitance | -0.0228 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=0,RESET_B=1) | rise | capacitance | -0.0461 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=0,RESET_B=1) | fall | capacitance | -0.0226 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=1,RESET_B=0) | rise | capacitance | -0.0453 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=1,RESET_B=0) | fall | capacitance | -0.0460 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=1,RESET_B=1) | rise | capacitance | -0.0453 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:D(CLK=1,RESET_B=1) | fall | capacitance | -0.0460 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=0,D=0) | rise | capacitance | -0.0837 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=0,D=0) | fall | capacitance | -0.0843 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=0,D=1) | rise | capacitance | -0.0843 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=0,D=1) | fall | capacitance | -0.0847 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=1,D=0) | rise | capacitance | -0.0838 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=1,D=0) | fall | capacitance | -0.0843 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=1,D=1) | rise | capacitance | -0.0838 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfrtp_1 | capacitance:RESET_B(CLK=1,D=1) | fall | capacitance | -0.0843 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | CLK->Q | cell_fall | delay | +313.75 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | CLK->Q | cell_rise | delay | +309.65 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | CLK->Q | fall_transition | slew | +38.97 ps | slew 0.5 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | CLK->Q | rise_transition | slew | +57.18 ps | slew 0.5 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | D:setup_rising | rise_constraint | setup | +151.76 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | D:setup_rising | fall_constraint | setup | +166.70 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | D:hold_rising | rise_constraint | hold | -81.74 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | D:hold_rising | fall_constraint | hold | -50.18 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:CLK(D=0) | rise | capacitance | -0.0427 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:CLK(D=0) | fall | capacitance | -0.0412 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:CLK(D=1) | rise | capacitance | -0.0420 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:CLK(D=1) | fall | capacitance | -0.0415 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:D(CLK=0) | rise | capacitance | -0.0457 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:D(CLK=0) | fall | capacitance | -0.0286 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:D(CLK=1) | rise | capacitance | -0.0456 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dfxtp_4 | capacitance:D(CLK=1) | fall | capacitance | -0.0457 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | CLK->GCLK | cell_fall | delay | +136.23 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | CLK->GCLK | cell_rise | delay | +222.37 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | CLK->GCLK | fall_transition | slew | +64.66 ps | slew 0.05 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | CLK->GCLK | rise_transition | slew | +106.60 ps | slew 0.05 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | GATE:setup_rising | rise_constraint | setup | +148.44 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | GATE:setup_rising | fall_constraint | setup | +105.96 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | GATE:hold_rising | rise_constraint | hold | -104.96 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | GATE:hold_rising | fall_constraint | hold | -88.98 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:CLK(GATE=0) | rise | capacitance | -0.0843 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:CLK(GATE=0) | fall | capacitance | -0.0831 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:CLK(GATE=1) | rise | capacitance | -0.0887 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:CLK(GATE=1) | fall | capacitance | -0.0873 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:GATE(CLK=0) | rise | capacitance | -0.0445 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:GATE(CLK=0) | fall | capacitance | -0.0270 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:GATE(CLK=1) | rise | capacitance | -0.0468 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlclkp_2 | capacitance:GATE(CLK=1) | fall | capacitance | -0.0411 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | D->Q | cell_fall | delay | +275.11 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | D->Q | cell_rise | delay | +411.34 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | D->Q | fall_transition | slew | +118.95 ps | slew 0.5 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | D->Q | rise_transition | slew | +199.17 ps | slew 0.05 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N->Q | cell_fall | delay | +296.25 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N->Q | cell_rise | delay | +415.47 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N->Q | fall_transition | slew | +118.95 ps | slew 0.5 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | GATE_N->Q | rise_transition | slew | +199.17 ps | slew 0.5 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | D:setup_rising | rise_constraint | setup | +179.61 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | D:setup_rising | fall_constraint | setup | +130.68 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | D:hold_rising | rise_constraint | hold | -157.58 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | D:hold_rising | fall_constraint | hold | -117.66 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:D(GATE_N=0) | rise | capacitance | -0.0451 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:D(GATE_N=0) | fall | capacitance | -0.0440 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:D(GATE_N=1) | rise | capacitance | -0.0462 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:D(GATE_N=1) | fall | capacitance | -0.0439 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:GATE_N(D=0) | rise | capacitance | -0.0445 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:GATE_N(D=0) | fall | capacitance | -0.0435 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:GATE_N(D=1) | rise | capacitance | -0.0445 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__dlxtn_1 | capacitance:GATE_N(D=1) | fall | capacitance | -0.0435 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | CLK->Q | cell_fall | delay | +464.79 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | CLK->Q | cell_rise | delay | +456.91 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | CLK->Q | fall_transition | slew | +152.03 ps | slew 0.05 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | CLK->Q | rise_transition | slew | +204.14 ps | slew 0.05 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | D:setup_rising(DE) | rise_constraint | setup | +181.35 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | D:setup_rising(DE) | fall_constraint | setup | +266.02 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | D:hold_rising(DE) | rise_constraint | hold | -95.04 ps | clock slew 0.5 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | D:hold_rising(DE) | fall_constraint | hold | -122.17 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | DE:setup_rising | rise_constraint | setup | +315.53 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | DE:setup_rising | fall_constraint | setup | +149.38 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | DE:hold_rising | rise_constraint | hold | -165.86 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | DE:hold_rising | fall_constraint | hold | -181.56 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=0,DE=0) | rise | capacitance | -0.0427 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=0,DE=0) | fall | capacitance | -0.0331 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=0,DE=1) | rise | capacitance | -0.0435 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=0,DE=1) | fall | capacitance | -0.0345 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=1,DE=0) | rise | capacitance | -0.0428 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=1,DE=0) | fall | capacitance | -0.0318 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=1,DE=1) | rise | capacitance | -0.0428 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:CLK(D=1,DE=1) | fall | capacitance | -0.0318 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=0,DE=0) | rise | capacitance | -0.0158 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=0,DE=0) | fall | capacitance | -0.0132 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=0,DE=1) | rise | capacitance | -0.0399 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=0,DE=1) | fall | capacitance | +0.0302 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=1,DE=0) | rise | capacitance | -0.0163 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=1,DE=0) | fall | capacitance | -0.0160 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=1,DE=1) | rise | capacitance | -0.0439 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:D(CLK=1,DE=1) | fall | capacitance | -0.0310 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=0,D=0) | rise | capacitance | -0.0851 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=0,D=0) | fall | capacitance | -0.0837 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=0,D=1) | rise | capacitance | -0.0868 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=0,D=1) | fall | capacitance | -0.0847 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=1,D=0) | rise | capacitance | -0.0851 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=1,D=0) | fall | capacitance | -0.0836 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=1,D=1) | rise | capacitance | +0.0484 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__edfxtp_1 | capacitance:DE(CLK=1,D=1) | fall | capacitance | +0.0308 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q | cell_fall | delay | +362.38 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q | cell_rise | delay | +400.04 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q | fall_transition | slew | +119.75 ps | slew 0.05 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q | rise_transition | slew | +199.94 ps | slew 0.05 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q_N | cell_fall | delay | +374.99 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q_N | cell_rise | delay | +448.90 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q_N | fall_transition | slew | +119.31 ps | slew 0.5 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | CLK->Q_N | rise_transition | slew | +199.52 ps | slew 0.5 ns, load 0.05 pF | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | D:setup_rising(!SCE) | rise_constraint | setup | +183.98 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | D:setup_rising(!SCE) | fall_constraint | setup | +190.14 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | D:hold_rising(!SCE) | rise_constraint | hold | -88.48 ps | clock slew 0.5 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | D:hold_rising(!SCE) | fall_constraint | hold | -46.86 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCD:setup_rising(SCE) | rise_constraint | setup | +192.19 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCD:setup_rising(SCE) | fall_constraint | setup | +210.35 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCD:hold_rising(SCE) | rise_constraint | hold | -93.20 ps | clock slew 0.5 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCD:hold_rising(SCE) | fall_constraint | hold | -63.40 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:setup_rising(D&!SCD) | rise_constraint | setup | +254.08 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:setup_rising(D&!SCD) | fall_constraint | setup | +203.87 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:hold_rising(D&!SCD) | rise_constraint | hold | -138.87 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:hold_rising(D&!SCD) | fall_constraint | hold | -120.88 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:setup_rising(!D&SCD) | rise_constraint | setup | +189.84 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:setup_rising(!D&SCD) | fall_constraint | setup | +186.33 ps | clock slew 0.05 ns, data slew 0.05 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:hold_rising(!D&SCD) | rise_constraint | hold | -92.64 ps | clock slew 0.5 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | SCE:hold_rising(!D&SCD) | fall_constraint | hold | -55.98 ps | clock slew 0.05 ns, data slew 0.5 ns | 3 ps | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=0,SCE=0) | rise | capacitance | -0.0425 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=0,SCE=0) | fall | capacitance | -0.0396 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=0,SCE=1) | rise | capacitance | -0.0425 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=0,SCE=1) | fall | capacitance | -0.0395 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=1,SCE=0) | rise | capacitance | -0.0426 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=1,SCE=0) | fall | capacitance | -0.0396 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=1,SCE=1) | rise | capacitance | -0.0428 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=0,SCD=1,SCE=1) | fall | capacitance | -0.0396 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=0,SCE=0) | rise | capacitance | -0.0420 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=0,SCE=0) | fall | capacitance | -0.0400 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=0,SCE=1) | rise | capacitance | -0.0425 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=0,SCE=1) | fall | capacitance | -0.0396 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=1,SCE=0) | rise | capacitance | -0.0419 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=1,SCE=0) | fall | capacitance | -0.0401 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=1,SCE=1) | rise | capacitance | -0.0419 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:CLK(D=1,SCD=1,SCE=1) | fall | capacitance | -0.0401 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=0,SCE=0) | rise | capacitance | -0.0426 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=0,SCE=0) | fall | capacitance | +0.0224 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=0,SCE=1) | rise | capacitance | -0.0158 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=0,SCE=1) | fall | capacitance | -0.0144 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=1,SCE=0) | rise | capacitance | -0.0426 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=1,SCE=0) | fall | capacitance | +0.0224 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=1,SCE=1) | rise | capacitance | -0.0226 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=0,SCD=1,SCE=1) | fall | capacitance | -0.0236 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=0,SCE=0) | rise | capacitance | -0.0438 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=0,SCE=0) | fall | capacitance | -0.0423 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=0,SCE=1) | rise | capacitance | -0.0162 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=0,SCE=1) | fall | capacitance | -0.0166 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=1,SCE=0) | rise | capacitance | -0.0438 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=1,SCE=0) | fall | capacitance | -0.0423 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=1,SCE=1) | rise | capacitance | -0.0226 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:D(CLK=1,SCD=1,SCE=1) | fall | capacitance | -0.0238 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=0,SCE=0) | rise | capacitance | -0.0413 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=0,SCE=0) | fall | capacitance | -0.0414 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=0,SCE=1) | rise | capacitance | -0.0416 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=0,SCE=1) | fall | capacitance | -0.0094 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=1,SCE=0) | rise | capacitance | -0.0411 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=1,SCE=0) | fall | capacitance | -0.0415 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=1,SCE=1) | rise | capacitance | -0.0418 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=0,D=1,SCE=1) | fall | capacitance | -0.0092 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=0,SCE=0) | rise | capacitance | -0.0414 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=0,SCE=0) | fall | capacitance | -0.0415 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=0,SCE=1) | rise | capacitance | -0.0423 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=0,SCE=1) | fall | capacitance | -0.0351 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=1,SCE=0) | rise | capacitance | -0.0411 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=1,SCE=0) | fall | capacitance | -0.0415 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=1,SCE=1) | rise | capacitance | -0.0425 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCD(CLK=1,D=1,SCE=1) | fall | capacitance | -0.0397 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=0,SCD=0) | rise | capacitance | -0.0593 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=0,SCD=0) | fall | capacitance | -0.0586 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=0,SCD=1) | rise | capacitance | -0.0875 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=0,SCD=1) | fall | capacitance | -0.0492 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=1,SCD=0) | rise | capacitance | -0.0799 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=1,SCD=0) | fall | capacitance | -0.0777 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=1,SCD=1) | rise | capacitance | -0.0872 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=0,D=1,SCD=1) | fall | capacitance | -0.0847 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=0,SCD=0) | rise | capacitance | -0.0592 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=0,SCD=0) | fall | capacitance | -0.0580 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=0,SCD=1) | rise | capacitance | -0.0878 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=0,SCD=1) | fall | capacitance | -0.0855 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=1,SCD=0) | rise | capacitance | -0.0598 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=1,SCD=0) | fall | capacitance | -0.0566 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=1,SCD=1) | rise | capacitance | -0.0872 fF |  | 0.005 fF | drifted |  |
| sky130_fd_sc_hd__sdfxbp_1 | capacitance:SCE(CLK=1,D=1,SCD=1) | fall | capacitance | -0.0847 fF |  | 0.005 fF | drifted |  |
