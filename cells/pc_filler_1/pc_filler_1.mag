magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1034 14250 1134 18800
rect -1050 -150 1150 14250
rect -1034 -300 1134 -150
rect -1000 -462 1100 -300
rect -1000 -1000 1000 -462
<< nwell >>
rect 0 16623 100 16777
rect 0 14773 100 14927
rect 0 538 100 6162
<< metal3 >>
rect 0 16000 100 17800
rect 0 14000 100 15800
rect 0 12920 100 13400
rect 0 12610 30 12920
rect 70 12610 100 12920
rect 0 12600 100 12610
rect 0 12200 100 12500
rect 0 12010 30 12200
rect 70 12010 100 12200
rect 0 12000 100 12010
rect 0 10370 100 11900
rect 0 9360 30 10370
rect 70 9360 100 10370
rect 0 9350 100 9360
rect 0 7620 100 9150
rect 0 6610 30 7620
rect 70 6610 100 7620
rect 0 6600 100 6610
rect 0 4470 100 6000
rect 0 3460 30 4470
rect 70 3460 100 4470
rect 0 3450 100 3460
rect 0 1720 100 3250
rect 0 710 30 1720
rect 70 710 100 1720
rect 0 700 100 710
<< via3 >>
rect 30 12610 70 12920
rect 30 12010 70 12200
rect 30 9360 70 10370
rect 30 6610 70 7620
rect 30 3460 70 4470
rect 30 710 70 1720
<< metal4 >>
rect 0 16852 100 17800
rect 0 16230 30 16852
rect 70 16230 100 16852
rect 0 16220 100 16230
rect 0 14632 100 15580
rect 0 14010 30 14632
rect 70 14010 100 14632
rect 0 14000 100 14010
rect 0 12920 100 13400
rect 0 12610 30 12920
rect 70 12610 100 12920
rect 0 12600 100 12610
rect 0 12200 100 12500
rect 0 12010 30 12200
rect 70 12010 100 12200
rect 0 12000 100 12010
rect 0 10370 100 11900
rect 0 9360 30 10370
rect 70 9360 100 10370
rect 0 9350 100 9360
rect 0 7620 100 9150
rect 0 6610 30 7620
rect 70 6610 100 7620
rect 0 6600 100 6610
rect 0 4470 100 6000
rect 0 3460 30 4470
rect 70 3460 100 4470
rect 0 3450 100 3460
rect 0 1720 100 3250
rect 0 710 30 1720
rect 70 710 100 1720
rect 0 700 100 710
<< via4 >>
rect 30 16230 70 16852
rect 30 14010 70 14632
rect 30 12610 70 12920
rect 30 12010 70 12200
rect 30 9360 70 10370
rect 30 6610 70 7620
rect 30 3460 70 4470
rect 30 710 70 1720
<< metal5 >>
rect 0 16852 100 17800
rect 0 16230 30 16852
rect 70 16230 100 16852
rect 0 16000 100 16230
rect 0 14632 100 15800
rect 0 14010 30 14632
rect 70 14010 100 14632
rect 0 14000 100 14010
rect 0 12920 100 13400
rect 0 12610 30 12920
rect 70 12610 100 12920
rect 0 12600 100 12610
rect 0 12200 100 12500
rect 0 12010 30 12200
rect 70 12010 100 12200
rect 0 12000 100 12010
rect 0 10370 100 11900
rect 0 9360 30 10370
rect 70 9360 100 10370
rect 0 9350 100 9360
rect 0 7620 100 9150
rect 0 6610 30 7620
rect 70 6610 100 7620
rect 0 6600 100 6610
rect 0 4470 100 6000
rect 0 3460 30 4470
rect 70 3460 100 4470
rect 0 3450 100 3460
rect 0 1720 100 3250
rect 0 710 30 1720
rect 70 710 100 1720
rect 0 700 100 710
<< metal6 >>
rect -34 16000 134 17800
rect -34 14000 134 15800
rect -34 12600 134 13400
rect -34 12064 134 12436
rect -34 9350 134 11900
rect -34 6600 134 9150
rect -34 3450 134 6000
rect -34 700 134 3250
<< metal7 >>
rect -50 12750 150 13250
rect -50 9500 150 11750
rect -50 6750 150 9000
rect -50 3600 150 5850
rect -50 850 150 3100
<< labels >>
rlabel metal3 42 2103 58 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal4 2 2103 18 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal5 22 2103 38 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal6 62 2103 78 2995 0 iovss
port 1 nsew ground bidirectional
rlabel metal7 82 2088 98 2875 0 iovss
port 1 nsew ground bidirectional
rlabel metal3 42 4853 58 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal4 2 4853 18 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal5 22 4853 38 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal6 62 4853 78 5745 0 iovss
port 1 nsew ground bidirectional
rlabel metal7 82 4838 98 5625 0 iovss
port 1 nsew ground bidirectional
rlabel metal3 42 8003 58 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal4 2 8003 18 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal5 22 8003 38 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal6 62 8003 78 8895 0 iovdd
port 2 nsew power bidirectional
rlabel metal7 82 7988 98 8775 0 iovdd
port 2 nsew power bidirectional
rlabel metal3 42 10753 58 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal4 2 10753 18 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal5 22 10753 38 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal6 62 10753 78 11645 0 iovdd
port 2 nsew power bidirectional
rlabel metal7 82 10738 98 11525 0 iovdd
port 2 nsew power bidirectional
rlabel metal3 42 13040 58 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal4 2 13040 18 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal5 22 13040 38 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal6 62 13040 78 13320 0 iovss
port 1 nsew ground bidirectional
rlabel metal7 82 13025 98 13200 0 iovss
port 1 nsew ground bidirectional
rlabel metal3 42 14990 58 15620 0 vss
port 3 nsew ground bidirectional
rlabel metal4 2 14869 18 15422 0 vdd
port 4 nsew power bidirectional
rlabel metal5 22 14990 38 15620 0 vdd
port 4 nsew power bidirectional
rlabel metal6 62 14990 78 15620 0 vdd
port 4 nsew power bidirectional
rlabel metal3 42 16990 58 17620 0 vdd
port 4 nsew power bidirectional
rlabel metal4 2 17089 18 17642 0 vss
port 3 nsew ground bidirectional
rlabel metal5 22 16990 38 17620 0 vss
port 3 nsew ground bidirectional
rlabel metal6 62 16990 78 17620 0 vss
port 3 nsew ground bidirectional
rlabel metal3 42 12275 58 12450 0 PC
port 5 nsew signal bidirectional
rlabel metal4 2 12275 18 12450 0 PC
port 5 nsew signal bidirectional
rlabel metal5 22 12275 38 12450 0 PC
port 5 nsew signal bidirectional
rlabel metal6 62 12269 78 12399 0 PC
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 100 18000
string LEFclass PAD SPACER
string LEFsite sg13g2_ioSite
string LEFsymmetry X Y R90
<< end >>
