magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect 6200 18800 8600 19000
rect -1000 -300 9000 18800
rect -1000 -1000 8500 -300
<< metal2 >>
rect 7300 17975 7550 17995
rect 7300 17845 7330 17975
rect 7520 17845 7550 17975
rect 2000 16270 6000 16300
rect 2000 16030 2030 16270
rect 5970 16030 6000 16270
rect 2000 15844 6000 16030
rect 450 15670 650 15700
rect 450 14030 470 15670
rect 630 14030 650 15670
rect 240 13390 300 13400
rect 100 11890 160 11900
rect 100 9140 160 9360
rect 100 6600 160 6610
rect 240 5990 300 12610
rect 450 6900 650 14030
rect 7300 10200 7550 17845
rect 7840 13390 7900 13400
rect 7068 10000 7550 10200
rect 7700 11890 7760 11900
rect 7700 9140 7760 9360
rect 450 6700 3350 6900
rect 240 3240 300 3460
rect 240 700 300 710
rect 5200 300 6800 8100
rect 7700 6600 7760 6610
rect 7840 5990 7900 12610
rect 7840 3240 7900 3460
rect 7840 700 7900 710
rect 500 270 7500 300
rect 500 30 700 270
rect 7300 30 7500 270
rect 500 0 7500 30
<< via2 >>
rect 7330 17845 7520 17975
rect 2030 16030 5970 16270
rect 470 14030 630 15670
rect 240 12610 300 13390
rect 100 9360 160 11890
rect 100 6610 160 9140
rect 5119 12030 7038 12470
rect 7840 12610 7900 13390
rect 7700 9360 7760 11890
rect 240 3460 300 5990
rect 240 710 300 3240
rect 7700 6610 7760 9140
rect 7840 3460 7900 5990
rect 7840 710 7900 3240
rect 700 30 7300 270
<< metal3 >>
rect 7270 17975 7580 17995
rect 7270 17845 7330 17975
rect 7520 17845 7580 17975
rect 7270 17825 7580 17845
rect 0 16270 8000 17800
rect 0 16030 2030 16270
rect 5970 16030 8000 16270
rect 0 16010 3870 16030
rect 3950 16010 8000 16030
rect 0 16000 8000 16010
rect 0 15790 8000 15800
rect 0 15710 4050 15790
rect 4130 15710 8000 15790
rect 0 15670 8000 15710
rect 0 14030 470 15670
rect 630 14030 8000 15670
rect 0 14000 8000 14030
rect 0 13390 8000 13400
rect 0 12610 240 13390
rect 300 12920 7840 13390
rect 300 12610 3800 12920
rect 4200 12610 7840 12920
rect 7900 12610 8000 13390
rect 0 12600 8000 12610
rect 0 12470 8000 12500
rect 0 12200 5119 12470
rect 0 12010 3800 12200
rect 4200 12030 5119 12200
rect 7038 12030 8000 12470
rect 4200 12010 8000 12030
rect 0 12000 8000 12010
rect 0 11890 8000 11900
rect 0 9360 100 11890
rect 160 10370 7700 11890
rect 160 9360 3800 10370
rect 4200 9360 7700 10370
rect 7760 9360 8000 11890
rect 0 9350 8000 9360
rect 0 9140 8000 9150
rect 0 6610 100 9140
rect 160 7620 7700 9140
rect 160 6610 3800 7620
rect 4200 6610 7700 7620
rect 7760 6610 8000 9140
rect 0 6600 8000 6610
rect 0 5990 8000 6000
rect 0 3460 240 5990
rect 300 4470 7840 5990
rect 300 3460 3800 4470
rect 4200 3460 7840 4470
rect 7900 3460 8000 5990
rect 0 3450 8000 3460
rect 0 3240 8000 3250
rect 0 710 240 3240
rect 300 1720 7840 3240
rect 300 710 3800 1720
rect 4200 710 7840 1720
rect 7900 710 8000 3240
rect 0 700 8000 710
rect 500 270 7500 300
rect 500 30 700 270
rect 7300 30 7500 270
rect 500 0 7500 30
<< via3 >>
rect 7330 17845 7520 17975
rect 3870 16030 3950 16090
rect 3870 16010 3950 16030
rect 4050 15710 4130 15790
rect 3800 12610 4200 12920
rect 3800 12010 4200 12200
rect 3800 9360 4200 10370
rect 3800 6610 4200 7620
rect 3800 3460 4200 4470
rect 3800 710 4200 1720
rect 700 30 7300 270
<< metal4 >>
rect 7270 17975 7580 17995
rect 7270 17845 7330 17975
rect 7520 17845 7580 17975
rect 7270 17825 7580 17845
rect 0 16852 8000 17800
rect 0 16230 3800 16852
rect 4200 16230 8000 16852
rect 0 16220 8000 16230
rect 3860 16090 3960 16100
rect 3860 16010 3870 16090
rect 3950 16010 3960 16090
rect 3860 15580 3960 16010
rect 4040 15790 4140 16220
rect 4040 15710 4050 15790
rect 4130 15710 4140 15790
rect 4040 15700 4140 15710
rect 0 14632 8000 15580
rect 0 14010 3800 14632
rect 4200 14010 8000 14632
rect 0 14000 8000 14010
rect 0 12920 8000 13400
rect 0 12610 3800 12920
rect 4200 12610 8000 12920
rect 0 12600 8000 12610
rect 0 12200 8000 12500
rect 0 12010 3800 12200
rect 4200 12010 8000 12200
rect 0 12000 8000 12010
rect 0 10370 8000 11900
rect 0 9360 3800 10370
rect 4200 9360 8000 10370
rect 0 9350 8000 9360
rect 0 7620 8000 9150
rect 0 6610 3800 7620
rect 4200 6610 8000 7620
rect 0 6600 8000 6610
rect 0 4470 8000 6000
rect 0 3460 3800 4470
rect 4200 3460 8000 4470
rect 0 3450 8000 3460
rect 0 1720 8000 3250
rect 0 710 3800 1720
rect 4200 710 8000 1720
rect 0 700 8000 710
rect 500 270 7500 300
rect 500 30 700 270
rect 7300 30 7500 270
rect 500 0 7500 30
<< via4 >>
rect 7330 17845 7520 17975
rect 3800 16230 4200 16852
rect 3800 14010 4200 14632
rect 3800 12610 4200 12920
rect 3800 12010 4200 12200
rect 3800 9360 4200 10370
rect 3800 6610 4200 7620
rect 3800 3460 4200 4470
rect 3800 710 4200 1720
rect 700 30 7300 270
<< metal5 >>
rect 7270 17975 7580 17995
rect 7270 17845 7330 17975
rect 7520 17845 7580 17975
rect 7270 17825 7580 17845
rect 0 16852 8000 17800
rect 0 16050 3800 16852
rect 4200 16050 8000 16852
rect 0 16000 8000 16050
rect 0 14720 8000 15800
rect 0 14010 3800 14720
rect 4200 14010 8000 14720
rect 0 14000 8000 14010
rect 0 12920 8000 13400
rect 0 12610 3800 12920
rect 4200 12610 8000 12920
rect 0 12600 8000 12610
rect 0 12213 8000 12500
rect 0 12010 3800 12213
rect 4200 12010 8000 12213
rect 0 12000 8000 12010
rect 0 10370 8000 11900
rect 0 9360 3800 10370
rect 4200 9360 8000 10370
rect 0 9350 8000 9360
rect 0 7620 8000 9150
rect 0 6610 3800 7620
rect 4200 6610 8000 7620
rect 0 6600 8000 6610
rect 0 4470 8000 6000
rect 0 3460 3800 4470
rect 4200 3460 8000 4470
rect 0 3450 8000 3460
rect 0 1720 8000 3250
rect 0 710 3800 1720
rect 4200 710 8000 1720
rect 0 700 8000 710
rect 500 270 7500 300
rect 500 30 700 270
rect 7300 30 7500 270
rect 500 0 7500 30
<< via5 >>
rect 7359 17879 7421 17941
rect 3800 16230 4200 16720
rect 3800 16050 4200 16230
rect 3800 14632 4200 14720
rect 3800 14050 4200 14632
rect 3800 12650 4200 12920
rect 3800 12200 4200 12213
rect 3800 12114 4200 12200
rect 3800 9400 4200 10370
rect 3800 6650 4200 7620
rect 3800 3500 4200 4470
rect 3800 750 4200 1720
rect 700 60 7300 240
<< metal6 >>
rect 7200 17941 7600 18000
rect 7200 17879 7359 17941
rect 7421 17879 7600 17941
rect 0 17436 7036 17800
rect 7200 17600 7600 17879
rect 7764 17436 8000 17800
rect 0 16720 8000 17436
rect 0 16050 3800 16720
rect 4200 16050 8000 16720
rect 0 16000 8000 16050
rect 0 14720 8000 15800
rect 0 14050 3800 14720
rect 4200 14050 8000 14720
rect 0 14000 8000 14050
rect 0 12950 8000 13400
rect 0 12650 3800 12950
rect 4200 12650 8000 12950
rect 0 12600 8000 12650
rect 0 12213 8000 12436
rect 0 12114 3800 12213
rect 4200 12114 8000 12213
rect 0 12064 8000 12114
rect 0 10400 8000 11900
rect 0 9400 3800 10400
rect 4200 9400 8000 10400
rect 0 9350 8000 9400
rect 0 7650 8000 9150
rect 0 6650 3800 7650
rect 4200 6650 8000 7650
rect 0 6600 8000 6650
rect 0 4500 8000 6000
rect 0 3500 3800 4500
rect 4200 3500 8000 4500
rect 0 3450 8000 3500
rect 0 1750 8000 3250
rect 0 750 3800 1750
rect 4200 750 8000 1750
rect 0 700 8000 750
rect 500 0 700 300
rect 7300 0 7500 300
<< via6 >>
rect 3800 12920 4200 12950
rect 3800 12750 4200 12920
rect 3800 10370 4200 10400
rect 3800 9500 4200 10370
rect 3800 7620 4200 7650
rect 3800 6750 4200 7620
rect 3800 4470 4200 4500
rect 3800 3600 4200 4470
rect 3800 1720 4200 1750
rect 3800 850 4200 1720
rect 700 240 7300 300
rect 700 60 7300 240
rect 700 0 7300 60
<< metal7 >>
rect 0 12950 8000 13250
rect 0 12750 3800 12950
rect 4200 12750 8000 12950
rect 0 10400 8000 11750
rect 0 9500 3800 10400
rect 4200 9500 8000 10400
rect 0 7650 8000 9000
rect 0 6750 3800 7650
rect 4200 6750 8000 7650
rect 0 4500 8000 5850
rect 0 3600 3800 4500
rect 4200 3600 8000 4500
rect 0 1750 8000 3100
rect 0 850 3800 1750
rect 4200 850 8000 1750
rect 500 0 700 300
rect 7300 0 7500 300
use pc_clamp  pc_clamp_0
timestamp 0
transform 1 0 700 0 1 6600
box 56 100 6544 9344
<< labels >>
rlabel metal3 3360 2103 4640 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal4 160 2103 1440 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal5 1760 2103 3040 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal6 4960 2103 6240 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal7 6560 2088 7840 2875 0 iovss
port 1 nsew ground bidirectional
rlabel metal3 3360 4853 4640 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal4 160 4853 1440 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal5 1760 4853 3040 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal6 4960 4853 6240 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal7 6560 4838 7840 5625 0 iovss
port 1 nsew ground bidirectional
rlabel metal3 3360 8003 4640 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal4 160 8003 1440 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal5 1760 8003 3040 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal6 4960 8003 6240 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal7 6560 7988 7840 8775 0 iovdd
port 2 nsew power bidirectional
rlabel metal3 3360 10753 4640 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal4 160 10753 1440 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal5 1760 10753 3040 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal6 4960 10753 6240 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal7 6560 10738 7840 11525 0 iovdd
port 2 nsew power bidirectional
rlabel metal3 3360 13040 4640 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal4 160 13040 1440 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal5 1760 13040 3040 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal6 4960 13040 6240 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal7 6560 13025 7840 13200 0 iovss
port 1 nsew ground bidirectional
rlabel metal3 3360 14990 4640 15620 0 vss
port 3 nsew ground bidirectional
rlabel metal4 160 14869 1440 15422 0 vdd
port 4 nsew power bidirectional
rlabel metal5 1760 14990 3040 15620 0 vdd
port 4 nsew power bidirectional
rlabel metal6 4960 14990 6240 15620 0 vdd
port 4 nsew power bidirectional
rlabel metal3 3360 16990 4640 17620 0 vdd
port 4 nsew power bidirectional
rlabel metal4 160 17089 1440 17642 0 vss
port 3 nsew ground bidirectional
rlabel metal5 1760 16990 3040 17620 0 vss
port 3 nsew ground bidirectional
rlabel metal6 4960 16990 6240 17620 0 vss
port 3 nsew ground bidirectional
rlabel metal3 3360 12275 4640 12450 0 PC
port 5 nsew signal bidirectional
rlabel metal4 160 12275 1440 12450 0 PC
port 5 nsew signal bidirectional
rlabel metal5 1760 12275 3040 12450 0 PC
port 5 nsew signal bidirectional
rlabel metal6 4960 12269 6240 12399 0 PC
port 5 nsew signal bidirectional
rlabel metal7 3000 50 5000 250 0 PC
port 5 nsew signal bidirectional
rlabel metal6 7200 17600 7600 18000 0 PC
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 8000 18000
string LEFclass PAD INOUT
string LEFsite sg13g2_ioSite
string LEFsymmetry X Y R90
<< end >>
