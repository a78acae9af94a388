magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -300 2000 18800
rect -1000 -1000 1000 -300
<< metal3 >>
rect 0 16090 1000 17800
rect 0 16010 370 16090
rect 450 16010 1000 16090
rect 0 16000 1000 16010
rect 0 15790 1000 15800
rect 0 15710 550 15790
rect 630 15710 1000 15790
rect 0 14000 1000 15710
rect 0 12920 1000 13400
rect 0 12610 300 12920
rect 700 12610 1000 12920
rect 0 12600 1000 12610
rect 0 12200 1000 12500
rect 0 12010 300 12200
rect 700 12010 1000 12200
rect 0 12000 1000 12010
rect 0 10370 1000 11900
rect 0 9360 300 10370
rect 700 9360 1000 10370
rect 0 9350 1000 9360
rect 0 7620 1000 9150
rect 0 6610 300 7620
rect 700 6610 1000 7620
rect 0 6600 1000 6610
rect 0 4470 1000 6000
rect 0 3460 300 4470
rect 700 3460 1000 4470
rect 0 3450 1000 3460
rect 0 1720 1000 3250
rect 0 710 300 1720
rect 700 710 1000 1720
rect 0 700 1000 710
<< via3 >>
rect 370 16010 450 16090
rect 550 15710 630 15790
rect 300 12610 700 12920
rect 300 12010 700 12200
rect 300 9360 700 10370
rect 300 6610 700 7620
rect 300 3460 700 4470
rect 300 710 700 1720
<< metal4 >>
rect 0 16852 1000 17800
rect 0 16230 300 16852
rect 700 16230 1000 16852
rect 0 16220 1000 16230
rect 360 16090 460 16100
rect 360 16010 370 16090
rect 450 16010 460 16090
rect 360 15580 460 16010
rect 540 15790 640 16220
rect 540 15710 550 15790
rect 630 15710 640 15790
rect 540 15700 640 15710
rect 0 14632 1000 15580
rect 0 14010 300 14632
rect 700 14010 1000 14632
rect 0 14000 1000 14010
rect 0 12920 1000 13400
rect 0 12610 300 12920
rect 700 12610 1000 12920
rect 0 12600 1000 12610
rect 0 12200 1000 12500
rect 0 12010 300 12200
rect 700 12010 1000 12200
rect 0 12000 1000 12010
rect 0 10370 1000 11900
rect 0 9360 300 10370
rect 700 9360 1000 10370
rect 0 9350 1000 9360
rect 0 7620 1000 9150
rect 0 6610 300 7620
rect 700 6610 1000 7620
rect 0 6600 1000 6610
rect 0 4470 1000 6000
rect 0 3460 300 4470
rect 700 3460 1000 4470
rect 0 3450 1000 3460
rect 0 1720 1000 3250
rect 0 710 300 1720
rect 700 710 1000 1720
rect 0 700 1000 710
<< via4 >>
rect 300 16230 700 16852
rect 300 14010 700 14632
rect 300 12610 700 12920
rect 300 12010 700 12200
rect 300 9360 700 10370
rect 300 6610 700 7620
rect 300 3460 700 4470
rect 300 710 700 1720
<< metal5 >>
rect 0 16852 1000 17800
rect 0 16050 300 16852
rect 700 16050 1000 16852
rect 0 16000 1000 16050
rect 0 14720 1000 15800
rect 0 14010 300 14720
rect 700 14010 1000 14720
rect 0 14000 1000 14010
rect 0 12920 1000 13400
rect 0 12610 300 12920
rect 700 12610 1000 12920
rect 0 12600 1000 12610
rect 0 12213 1000 12500
rect 0 12010 300 12213
rect 700 12010 1000 12213
rect 0 12000 1000 12010
rect 0 10370 1000 11900
rect 0 9360 300 10370
rect 700 9360 1000 10370
rect 0 9350 1000 9360
rect 0 7620 1000 9150
rect 0 6610 300 7620
rect 700 6610 1000 7620
rect 0 6600 1000 6610
rect 0 4470 1000 6000
rect 0 3460 300 4470
rect 700 3460 1000 4470
rect 0 3450 1000 3460
rect 0 1720 1000 3250
rect 0 710 300 1720
rect 700 710 1000 1720
rect 0 700 1000 710
<< via5 >>
rect 300 16230 700 16720
rect 300 16050 700 16230
rect 300 14632 700 14720
rect 300 14050 700 14632
rect 300 12650 700 12920
rect 300 12200 700 12213
rect 300 12114 700 12200
rect 300 9400 700 10370
rect 300 6650 700 7620
rect 300 3500 700 4470
rect 300 750 700 1720
<< metal6 >>
rect 0 16720 1000 17800
rect 0 16050 300 16720
rect 700 16050 1000 16720
rect 0 16000 1000 16050
rect 0 14720 1000 15800
rect 0 14050 300 14720
rect 700 14050 1000 14720
rect 0 14000 1000 14050
rect 0 12950 1000 13400
rect 0 12650 300 12950
rect 700 12650 1000 12950
rect 0 12600 1000 12650
rect 0 12213 1000 12436
rect 0 12114 300 12213
rect 700 12114 1000 12213
rect 0 12064 1000 12114
rect 0 10400 1000 11900
rect 0 9400 300 10400
rect 700 9400 1000 10400
rect 0 9350 1000 9400
rect 0 7650 1000 9150
rect 0 6650 300 7650
rect 700 6650 1000 7650
rect 0 6600 1000 6650
rect 0 4500 1000 6000
rect 0 3500 300 4500
rect 700 3500 1000 4500
rect 0 3450 1000 3500
rect 0 1750 1000 3250
rect 0 750 300 1750
rect 700 750 1000 1750
rect 0 700 1000 750
<< via6 >>
rect 300 12920 700 12950
rect 300 12750 700 12920
rect 300 10370 700 10400
rect 300 9500 700 10370
rect 300 7620 700 7650
rect 300 6750 700 7620
rect 300 4470 700 4500
rect 300 3600 700 4470
rect 300 1720 700 1750
rect 300 850 700 1720
<< metal7 >>
rect 0 12950 1000 13250
rect 0 12750 300 12950
rect 700 12750 1000 12950
rect 0 10400 1000 11750
rect 0 9500 300 10400
rect 700 9500 1000 10400
rect 0 7650 1000 9000
rect 0 6750 300 7650
rect 700 6750 1000 7650
rect 0 4500 1000 5850
rect 0 3600 300 4500
rect 700 3600 1000 4500
rect 0 1750 1000 3100
rect 0 850 300 1750
rect 700 850 1000 1750
<< labels >>
rlabel metal3 420 2103 580 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal4 20 2103 180 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal5 220 2103 380 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal6 620 2103 780 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal7 820 2088 980 2875 0 iovss
port 1 nsew ground bidirectional
rlabel metal3 420 4853 580 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal4 20 4853 180 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal5 220 4853 380 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal6 620 4853 780 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal7 820 4838 980 5625 0 iovss
port 1 nsew ground bidirectional
rlabel metal3 420 8003 580 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal4 20 8003 180 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal5 220 8003 380 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal6 620 8003 780 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal7 820 7988 980 8775 0 iovdd
port 2 nsew power bidirectional
rlabel metal3 420 10753 580 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal4 20 10753 180 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal5 220 10753 380 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal6 620 10753 780 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal7 820 10738 980 11525 0 iovdd
port 2 nsew power bidirectional
rlabel metal3 420 13040 580 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal4 20 13040 180 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal5 220 13040 380 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal6 620 13040 780 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal7 820 13025 980 13200 0 iovss
port 1 nsew ground bidirectional
rlabel metal3 420 14990 580 15620 0 vss
port 3 nsew ground bidirectional
rlabel metal4 20 14869 180 15422 0 vdd
port 4 nsew power bidirectional
rlabel metal5 220 14990 380 15620 0 vdd
port 4 nsew power bidirectional
rlabel metal6 620 14990 780 15620 0 vdd
port 4 nsew power bidirectional
rlabel metal3 420 16990 580 17620 0 vdd
port 4 nsew power bidirectional
rlabel metal4 20 17089 180 17642 0 vss
port 3 nsew ground bidirectional
rlabel metal5 220 16990 380 17620 0 vss
port 3 nsew ground bidirectional
rlabel metal6 620 16990 780 17620 0 vss
port 3 nsew ground bidirectional
rlabel metal3 420 12275 580 12450 0 PC
port 5 nsew signal bidirectional
rlabel metal4 20 12275 180 12450 0 PC
port 5 nsew signal bidirectional
rlabel metal5 220 12275 380 12450 0 PC
port 5 nsew signal bidirectional
rlabel metal6 620 12269 780 12399 0 PC
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 1000 18000
string LEFclass PAD SPACER
string LEFsite sg13g2_ioSite
string LEFsymmetry X Y R90
<< end >>
