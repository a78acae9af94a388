magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -300 1500 18800
rect -1000 -1000 1000 -300
<< metal3 >>
rect 0 16090 500 17800
rect 0 16010 120 16090
rect 200 16010 500 16090
rect 0 16000 500 16010
rect 0 15790 500 15800
rect 0 15710 300 15790
rect 380 15710 500 15790
rect 0 14000 500 15710
rect 0 12920 500 13400
rect 0 12610 50 12920
rect 450 12610 500 12920
rect 0 12600 500 12610
rect 0 10370 500 11900
rect 0 9360 50 10370
rect 450 9360 500 10370
rect 0 9350 500 9360
rect 0 7620 500 9150
rect 0 6610 50 7620
rect 450 6610 500 7620
rect 0 6600 500 6610
rect 0 4470 500 6000
rect 0 3460 50 4470
rect 450 3460 500 4470
rect 0 3450 500 3460
rect 0 1720 500 3250
rect 0 710 50 1720
rect 450 710 500 1720
rect 0 700 500 710
<< via3 >>
rect 120 16010 200 16090
rect 300 15710 380 15790
rect 50 12610 450 12920
rect 50 9360 450 10370
rect 50 6610 450 7620
rect 50 3460 450 4470
rect 50 710 450 1720
<< metal4 >>
rect 0 16852 500 17800
rect 0 16230 50 16852
rect 450 16230 500 16852
rect 0 16220 500 16230
rect 110 16090 210 16100
rect 110 16010 120 16090
rect 200 16010 210 16090
rect 110 15580 210 16010
rect 290 15790 390 16220
rect 290 15710 300 15790
rect 380 15710 390 15790
rect 290 15700 390 15710
rect 0 14632 500 15580
rect 0 14010 50 14632
rect 450 14010 500 14632
rect 0 14000 500 14010
rect 0 12920 500 13400
rect 0 12610 50 12920
rect 450 12610 500 12920
rect 0 12600 500 12610
rect 0 10370 500 11900
rect 0 9360 50 10370
rect 450 9360 500 10370
rect 0 9350 500 9360
rect 0 7620 500 9150
rect 0 6610 50 7620
rect 450 6610 500 7620
rect 0 6600 500 6610
rect 0 4470 500 6000
rect 0 3460 50 4470
rect 450 3460 500 4470
rect 0 3450 500 3460
rect 0 1720 500 3250
rect 0 710 50 1720
rect 450 710 500 1720
rect 0 700 500 710
<< via4 >>
rect 50 16230 450 16852
rect 50 14010 450 14632
rect 50 12610 450 12920
rect 50 9360 450 10370
rect 50 6610 450 7620
rect 50 3460 450 4470
rect 50 710 450 1720
<< metal5 >>
rect 0 16852 500 17800
rect 0 16050 50 16852
rect 450 16050 500 16852
rect 0 16000 500 16050
rect 0 14720 500 15800
rect 0 14010 50 14720
rect 450 14010 500 14720
rect 0 14000 500 14010
rect 0 12920 500 13400
rect 0 12610 50 12920
rect 450 12610 500 12920
rect 0 12600 500 12610
rect 0 10370 500 11900
rect 0 9360 50 10370
rect 450 9360 500 10370
rect 0 9350 500 9360
rect 0 7620 500 9150
rect 0 6610 50 7620
rect 450 6610 500 7620
rect 0 6600 500 6610
rect 0 4470 500 6000
rect 0 3460 50 4470
rect 450 3460 500 4470
rect 0 3450 500 3460
rect 0 1720 500 3250
rect 0 710 50 1720
rect 450 710 500 1720
rect 0 700 500 710
<< via5 >>
rect 50 16230 450 16720
rect 50 16050 450 16230
rect 50 14632 450 14720
rect 50 14050 450 14632
rect 50 12650 450 12920
rect 50 9400 450 10370
rect 50 6650 450 7620
rect 50 3500 450 4470
rect 50 750 450 1720
<< metal6 >>
rect 0 16720 500 17800
rect 0 16050 50 16720
rect 450 16050 500 16720
rect 0 16000 500 16050
rect 0 14720 500 15800
rect 0 14050 50 14720
rect 450 14050 500 14720
rect 0 14000 500 14050
rect 0 12950 500 13400
rect 0 12650 50 12950
rect 450 12650 500 12950
rect 0 12600 500 12650
rect 0 10400 500 11900
rect 0 9400 50 10400
rect 450 9400 500 10400
rect 0 9350 500 9400
rect 0 7650 500 9150
rect 0 6650 50 7650
rect 450 6650 500 7650
rect 0 6600 500 6650
rect 0 4500 500 6000
rect 0 3500 50 4500
rect 450 3500 500 4500
rect 0 3450 500 3500
rect 0 1750 500 3250
rect 0 750 50 1750
rect 450 750 500 1750
rect 0 700 500 750
<< via6 >>
rect 50 12920 450 12950
rect 50 12750 450 12920
rect 50 10370 450 10400
rect 50 9500 450 10370
rect 50 7620 450 7650
rect 50 6750 450 7620
rect 50 4470 450 4500
rect 50 3600 450 4470
rect 50 1720 450 1750
rect 50 850 450 1720
<< metal7 >>
rect 0 12950 500 13250
rect 0 12750 50 12950
rect 450 12750 500 12950
rect 0 10400 500 11750
rect 0 9500 50 10400
rect 450 9500 500 10400
rect 0 7650 500 9000
rect 0 6750 50 7650
rect 450 6750 500 7650
rect 0 4500 500 5850
rect 0 3600 50 4500
rect 450 3600 500 4500
rect 0 1750 500 3100
rect 0 850 50 1750
rect 450 850 500 1750
<< labels >>
rlabel metal3 210 2103 290 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal4 10 2103 90 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal5 110 2103 190 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal6 310 2103 390 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal7 410 2088 490 2875 0 iovss
port 1 nsew ground bidirectional
rlabel metal3 210 4853 290 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal4 10 4853 90 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal5 110 4853 190 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal6 310 4853 390 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal7 410 4838 490 5625 0 iovss
port 1 nsew ground bidirectional
rlabel metal3 210 8003 290 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal4 10 8003 90 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal5 110 8003 190 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal6 310 8003 390 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal7 410 7988 490 8775 0 iovdd
port 2 nsew power bidirectional
rlabel metal3 210 10753 290 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal4 10 10753 90 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal5 110 10753 190 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal6 310 10753 390 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal7 410 10738 490 11525 0 iovdd
port 2 nsew power bidirectional
rlabel metal3 210 13040 290 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal4 10 13040 90 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal5 110 13040 190 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal6 310 13040 390 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal7 410 13025 490 13200 0 iovss
port 1 nsew ground bidirectional
rlabel metal3 210 14990 290 15620 0 vss
port 3 nsew ground bidirectional
rlabel metal4 10 14869 90 15422 0 vdd
port 4 nsew power bidirectional
rlabel metal5 110 14990 190 15620 0 vdd
port 4 nsew power bidirectional
rlabel metal6 310 14990 390 15620 0 vdd
port 4 nsew power bidirectional
rlabel metal3 210 16990 290 17620 0 vdd
port 4 nsew power bidirectional
rlabel metal4 10 17089 90 17642 0 vss
port 3 nsew ground bidirectional
rlabel metal5 110 16990 190 17620 0 vss
port 3 nsew ground bidirectional
rlabel metal6 310 16990 390 17620 0 vss
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 500 18000
string LEFclass PAD SPACER
string LEFsite sg13g2_ioSite
string LEFsymmetry X Y R90
<< end >>
