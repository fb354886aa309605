* delay line: trimmed current-starved inverter chain
.subckt delay_line IN TEST TIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT TOUT IB IOS VDD VSS

* reference diode
xpd VDD IB IB VDD sg13_lv_pmos w=21u l=8u ng=42 as=4.065p ad=4.065p ps=37.76u pd=37.76u  ; 42 unit fingers of 0.5/8 (11.9 nA each at tt), so code 16 copies IB

* fixed share of 26 units keeps the largest step under 4%
xp0 VDD IB NBIAS VDD sg13_lv_pmos w=13u l=8u ng=26 as=2.545p ad=2.545p ps=23.68u pd=23.68u  ; fixed share of 26 unit fingers keeps the largest step under 4%

* trim bit inverters
xpi0 TRIMB0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, static
xni0 TRIMB0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.075p ad=0.075p ps=1.3u pd=1.3u  ; minimum, static
xpi1 TRIMB1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, static
xni1 TRIMB1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.075p ad=0.075p ps=1.3u pd=1.3u  ; minimum, static
xpi2 TRIMB2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, static
xni2 TRIMB2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.075p ad=0.075p ps=1.3u pd=1.3u  ; minimum, static
xpi3 TRIMB3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, static
xni3 TRIMB3 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.075p ad=0.075p ps=1.3u pd=1.3u  ; minimum, static
xpi4 TRIMB4 TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, static
xni4 TRIMB4 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.075p ad=0.075p ps=1.3u pd=1.3u  ; minimum, static

* trim bit 0
xpu0 VDD IB D0 VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit 0: 1 unit finger of 0.5/8, L=8u for matching
xps0 D0 TRIMB0 NBIAS VDD sg13_lv_pmos w=0.5u l=0.13u as=0.25p ad=0.25p ps=2u pd=2u  ; switch, drop under 10 mV

* trim bit 1
xpu1 VDD IB D1 VDD sg13_lv_pmos w=1u l=8u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u  ; bit 1: 2 unit fingers of 0.5/8, L=8u for matching
xps1 D1 TRIMB1 NBIAS VDD sg13_lv_pmos w=0.5u l=0.13u as=0.25p ad=0.25p ps=2u pd=2u  ; switch, drop under 10 mV

* trim bit 2
xpu2 VDD IB D2 VDD sg13_lv_pmos w=2u l=8u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u  ; bit 2: 4 unit fingers of 0.5/8, L=8u for matching
xps2 D2 TRIMB2 NBIAS VDD sg13_lv_pmos w=0.5u l=0.13u as=0.25p ad=0.25p ps=2u pd=2u  ; switch, drop under 10 mV

* trim bit 3
xpu3 VDD IB D3 VDD sg13_lv_pmos w=4u l=8u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u  ; bit 3: 8 unit fingers of 0.5/8, L=8u for matching
xps3 D3 TRIMB3 NBIAS VDD sg13_lv_pmos w=0.5u l=0.13u as=0.25p ad=0.25p ps=2u pd=2u  ; switch, drop under 10 mV

* trim bit 4
xpu4 VDD IB D4 VDD sg13_lv_pmos w=8u l=8u ng=16 as=1.595p ad=1.595p ps=14.88u pd=14.88u  ; bit 4: 16 unit fingers of 0.5/8, L=8u for matching
xps4 D4 TRIMB4 NBIAS VDD sg13_lv_pmos w=0.5u l=0.13u as=0.25p ad=0.25p ps=2u pd=2u  ; switch, drop under 10 mV

* starving reference
xnb0 NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.25p ad=0.25p ps=2u pd=2u  ; two stage units, each stage gets half
xnb1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.25p ad=0.25p ps=2u pd=2u  ; two stage units, each stage gets half

* one-shot bias copy
xno PIOS NBIAS VSS VSS sg13_lv_nmos w=1u l=8u as=0.5p ad=0.5p ps=3u pd=3u  ; one stage unit, L=8u to hold the copy over VDD
xpo0 VDD PIOS PIOS VDD sg13_lv_pmos w=2u l=8u as=1p ad=1p ps=5u pd=5u  ; diode of two units, IOS is half a stage
xpo1 VDD PIOS PIOS VDD sg13_lv_pmos w=2u l=8u as=1p ad=1p ps=5u pd=5u  ; diode of two units, IOS is half a stage
xpos VDD PIOS IOS VDD sg13_lv_pmos w=2u l=8u as=1p ad=1p ps=5u pd=5u  ; one unit, L=8u to hold the copy over VDD

* test mux
xpt TESTB TEST VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, static
xnt TESTB TEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.075p ad=0.075p ps=1.3u pd=1.3u  ; minimum, static
xpmaa SELN IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, adds under 1 ns
xpmab SELN TESTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, adds under 1 ns
xnmaa SELN IN Sma VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, adds under 1 ns, stacked
xnmab Sma TESTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, adds under 1 ns, stacked
xpmba SELT TIN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, adds under 1 ns
xpmbb SELT TEST VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, adds under 1 ns
xnmba SELT TIN Smb VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, adds under 1 ns, stacked
xnmbb Smb TEST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, adds under 1 ns, stacked
xpmca N0 SELN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, adds under 1 ns
xpmcb N0 SELT VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, adds under 1 ns
xnmca N0 SELN Smc VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, adds under 1 ns, stacked
xnmcb Smc SELT VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, adds under 1 ns, stacked

* Only the pull-downs are starved. Each node is sensed by a weak PMOS that trips about
* 0.6 V below VDD near its zero-TC point, which keeps the delay off VDD and temperature.
* stage 1
xpc1 N1 N0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.075p ad=0.075p ps=1.3u pd=1.3u  ; weak, trips at 0.25 uA near ZTC
xnc1 N1 N0 S1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; switch, strong against 0.25 uA
xns1 S1 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.25p ad=0.25p ps=2u pd=2u  ; stage unit, L=4u for output resistance
xc1 VSS N1 VSS VSS sg13_lv_nmos w=1u l=1.00u as=0.5p ad=0.5p ps=3u pd=3u  ; gate cap, 0.02 um shorter on odd stages for the threshold stage's fall

* stage 2
xpc2 N2 N1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.075p ad=0.075p ps=1.3u pd=1.3u  ; weak, trips at 0.25 uA near ZTC
xnc2 N2 N1 S2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; switch, strong against 0.25 uA
xns2 S2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.25p ad=0.25p ps=2u pd=2u  ; stage unit, L=4u for output resistance
xc2 VSS N2 VSS VSS sg13_lv_nmos w=1u l=1.02u as=0.5p ad=0.5p ps=3u pd=3u  ; gate cap, tracks oxide against Vtp

* stage 3
xpc3 N3 N2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.075p ad=0.075p ps=1.3u pd=1.3u  ; weak, trips at 0.25 uA near ZTC
xnc3 N3 N2 S3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; switch, strong against 0.25 uA
xns3 S3 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.25p ad=0.25p ps=2u pd=2u  ; stage unit, L=4u for output resistance
xc3 VSS N3 VSS VSS sg13_lv_nmos w=1u l=1.00u as=0.5p ad=0.5p ps=3u pd=3u  ; gate cap, 0.02 um shorter on odd stages for the threshold stage's fall

* stage 4
xpc4 N4 N3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.075p ad=0.075p ps=1.3u pd=1.3u  ; weak, trips at 0.25 uA near ZTC
xnc4 N4 N3 S4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; switch, strong against 0.25 uA
xns4 S4 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.25p ad=0.25p ps=2u pd=2u  ; stage unit, L=4u for output resistance
xc4 VSS N4 VSS VSS sg13_lv_nmos w=1u l=1.02u as=0.5p ad=0.5p ps=3u pd=3u  ; gate cap, tracks oxide against Vtp

* stage 5
xpc5 N5 N4 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.075p ad=0.075p ps=1.3u pd=1.3u  ; weak, trips at 0.25 uA near ZTC
xnc5 N5 N4 S5 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; switch, strong against 0.25 uA
xns5 S5 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.25p ad=0.25p ps=2u pd=2u  ; stage unit, L=4u for output resistance
xc5 VSS N5 VSS VSS sg13_lv_nmos w=1u l=1.00u as=0.5p ad=0.5p ps=3u pd=3u  ; gate cap, 0.02 um shorter on odd stages for the threshold stage's fall

* stage 6
xpc6 N6 N5 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.075p ad=0.075p ps=1.3u pd=1.3u  ; weak, trips at 0.25 uA near ZTC
xnc6 N6 N5 S6 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; switch, strong against 0.25 uA
xns6 S6 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.25p ad=0.25p ps=2u pd=2u  ; stage unit, L=4u for output resistance
xc6 VSS N6 VSS VSS sg13_lv_nmos w=1u l=1.02u as=0.5p ad=0.5p ps=3u pd=3u  ; gate cap, tracks oxide against Vtp

* stage 7
xpc7 N7 N6 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.075p ad=0.075p ps=1.3u pd=1.3u  ; weak, trips at 0.25 uA near ZTC
xnc7 N7 N6 S7 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; switch, strong against 0.25 uA
xns7 S7 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.25p ad=0.25p ps=2u pd=2u  ; stage unit, L=4u for output resistance
xc7 VSS N7 VSS VSS sg13_lv_nmos w=1u l=1.00u as=0.5p ad=0.5p ps=3u pd=3u  ; gate cap, 0.02 um shorter on odd stages for the threshold stage's fall

* stage 8
xpc8 N8 N7 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.075p ad=0.075p ps=1.3u pd=1.3u  ; weak, trips at 0.25 uA near ZTC
xnc8 N8 N7 S8 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; switch, strong against 0.25 uA
xns8 S8 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.25p ad=0.25p ps=2u pd=2u  ; stage unit, L=4u for output resistance
xc8 VSS N8 VSS VSS sg13_lv_nmos w=1u l=1.02u as=0.5p ad=0.5p ps=3u pd=3u  ; gate cap, tracks oxide against Vtp

* threshold stage, unloaded, trips the output like the stages above
* Its node falls only on a rising input, so its sink has four units: on one unit that fall took
* about 9 ns more at ff_hot than at ss_cold (it ends at VDD/2, not near Vtp), which shorter caps
* on the odd stages could not follow, and rise and fall split by -4.3 to +5.1 ns over the corners.
xpc9 N9 N8 VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.075p ad=0.075p ps=1.3u pd=1.3u  ; weak, trips at 0.25 uA near ZTC
xnc9 N9 N8 S9 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; switch, strong against 0.25 uA
xns9 S9 NBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=4 as=1p ad=1p ps=8u pd=8u  ; four stage units, so the unloaded node falls in about 2 ns

* output buffers
xpob OUT N9 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.5p ad=0.5p ps=3u pd=3u  ; drives the wire to the XOR
xnob OUT N9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.25p ad=0.25p ps=2u pd=2u  ; drives the wire to the XOR
xptga TOUTB OUT VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum
xptgb TOUTB TEST VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum
xntga TOUTB OUT Stg VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, stacked
xntgb Stg TEST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; minimum, stacked
xptb TOUT TOUTB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.5p ad=0.5p ps=3u pd=3u  ; 50 fF in under 1 ns
xntb TOUT TOUTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.25p ad=0.25p ps=2u pd=2u  ; 50 fF in under 1 ns
.ends delay_line
