magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1650 3584 2834
rect -2000 -2044 3536 -1650
<< nwell >>
rect -48 350 1584 834
<< nmos >>
rect 136 96 162 156
rect 238 96 264 156
rect 448 96 474 126
rect 562 96 588 126
rect 772 96 798 156
rect 874 96 900 156
rect 976 96 1002 156
rect 1078 96 1104 156
rect 1282 96 1308 216
rect 1384 96 1410 216
<< pmos >>
rect 136 412 162 472
rect 238 412 264 472
rect 448 412 474 442
rect 562 412 588 442
rect 772 412 798 472
rect 874 412 900 472
rect 976 412 1002 472
rect 1068 412 1094 472
rect 1272 412 1298 572
rect 1374 412 1400 572
<< ndiff >>
rect 68 142 136 156
rect 68 110 82 142
rect 114 110 136 142
rect 68 96 136 110
rect 162 142 238 156
rect 162 110 184 142
rect 216 110 238 142
rect 162 96 238 110
rect 264 142 332 156
rect 264 110 286 142
rect 318 110 332 142
rect 264 96 332 110
rect 374 142 434 156
rect 374 110 388 142
rect 420 126 434 142
rect 488 142 548 156
rect 488 126 502 142
rect 420 110 448 126
rect 374 96 448 110
rect 474 110 502 126
rect 534 126 548 142
rect 602 142 662 156
rect 602 126 616 142
rect 534 110 562 126
rect 474 96 562 110
rect 588 110 616 126
rect 648 110 662 142
rect 588 96 662 110
rect 704 142 772 156
rect 704 110 718 142
rect 750 110 772 142
rect 704 96 772 110
rect 798 142 874 156
rect 798 110 820 142
rect 852 110 874 142
rect 798 96 874 110
rect 900 142 976 156
rect 900 110 922 142
rect 954 110 976 142
rect 900 96 976 110
rect 1002 142 1078 156
rect 1002 110 1024 142
rect 1056 110 1078 142
rect 1002 96 1078 110
rect 1104 142 1172 156
rect 1104 110 1126 142
rect 1158 110 1172 142
rect 1104 96 1172 110
rect 1214 142 1282 216
rect 1214 110 1228 142
rect 1260 110 1282 142
rect 1214 96 1282 110
rect 1308 142 1384 216
rect 1308 110 1330 142
rect 1362 110 1384 142
rect 1308 96 1384 110
rect 1410 142 1478 216
rect 1410 110 1432 142
rect 1464 110 1478 142
rect 1410 96 1478 110
<< pdiff >>
rect 24 458 136 472
rect 24 426 82 458
rect 114 426 136 458
rect 24 412 136 426
rect 162 458 238 472
rect 162 426 184 458
rect 216 426 238 458
rect 162 412 238 426
rect 264 458 332 472
rect 264 426 286 458
rect 318 426 332 458
rect 264 412 332 426
rect 374 458 434 472
rect 374 426 388 458
rect 420 442 434 458
rect 488 458 548 472
rect 488 442 502 458
rect 420 426 448 442
rect 374 412 448 426
rect 474 426 502 442
rect 534 442 548 458
rect 1204 558 1272 572
rect 1204 526 1218 558
rect 1250 526 1272 558
rect 602 458 662 472
rect 602 442 616 458
rect 534 426 562 442
rect 474 412 562 426
rect 588 426 616 442
rect 648 426 662 458
rect 588 412 662 426
rect 704 458 772 472
rect 704 426 718 458
rect 750 426 772 458
rect 704 412 772 426
rect 798 412 874 472
rect 900 458 976 472
rect 900 426 922 458
rect 954 426 976 458
rect 900 412 976 426
rect 1002 412 1068 472
rect 1094 458 1162 472
rect 1094 426 1116 458
rect 1148 426 1162 458
rect 1094 412 1162 426
rect 1204 458 1272 526
rect 1204 426 1218 458
rect 1250 426 1272 458
rect 1204 412 1272 426
rect 1298 558 1374 572
rect 1298 526 1320 558
rect 1352 526 1374 558
rect 1298 458 1374 526
rect 1298 426 1320 458
rect 1352 426 1374 458
rect 1298 412 1374 426
rect 1400 558 1512 572
rect 1400 526 1422 558
rect 1454 526 1512 558
rect 1400 458 1512 526
rect 1400 426 1422 458
rect 1454 426 1512 458
rect 1400 412 1512 426
<< ndiffc >>
rect 82 110 114 142
rect 184 110 216 142
rect 286 110 318 142
rect 388 110 420 142
rect 502 110 534 142
rect 616 110 648 142
rect 718 110 750 142
rect 820 110 852 142
rect 922 110 954 142
rect 1024 110 1056 142
rect 1126 110 1158 142
rect 1228 110 1260 142
rect 1330 110 1362 142
rect 1432 110 1464 142
<< pdiffc >>
rect 82 426 114 458
rect 184 426 216 458
rect 286 426 318 458
rect 388 426 420 458
rect 502 426 534 458
rect 1218 526 1250 558
rect 616 426 648 458
rect 718 426 750 458
rect 922 426 954 458
rect 1116 426 1148 458
rect 1218 426 1250 458
rect 1320 526 1352 558
rect 1320 426 1352 458
rect 1422 526 1454 558
rect 1422 426 1454 458
<< psubdiff >>
rect 0 16 1536 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1536 16
rect 0 -30 1536 -16
<< nsubdiff >>
rect 0 772 1536 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1536 772
rect 0 726 1536 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
rect 1472 -16 1504 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 1184 740 1216 772
rect 1280 740 1312 772
rect 1376 740 1408 772
rect 1472 740 1504 772
<< poly >>
rect 548 668 608 682
rect 548 636 562 668
rect 594 636 608 668
rect 548 622 608 636
rect 732 668 798 682
rect 732 636 746 668
rect 778 636 798 668
rect 732 622 798 636
rect 1166 670 1226 682
rect 1166 668 1400 670
rect 1166 636 1180 668
rect 1212 644 1400 668
rect 1212 636 1226 644
rect 1166 622 1226 636
rect 96 606 162 620
rect 96 574 110 606
rect 142 574 162 606
rect 96 560 162 574
rect 136 472 162 560
rect 448 600 512 614
rect 448 568 466 600
rect 498 568 512 600
rect 448 554 512 568
rect 238 472 264 508
rect 448 442 474 554
rect 562 442 588 622
rect 772 472 798 622
rect 834 600 894 614
rect 834 568 848 600
rect 880 597 894 600
rect 880 571 1094 597
rect 1272 572 1298 608
rect 1374 572 1400 644
rect 880 568 894 571
rect 834 554 894 568
rect 874 472 900 508
rect 976 472 1002 508
rect 1068 472 1094 571
rect 136 156 162 412
rect 238 244 264 412
rect 448 376 474 412
rect 562 376 588 412
rect 300 309 360 323
rect 300 277 314 309
rect 346 306 360 309
rect 346 280 588 306
rect 346 277 360 280
rect 300 263 360 277
rect 198 230 264 244
rect 198 198 212 230
rect 244 227 264 230
rect 244 201 474 227
rect 244 198 264 201
rect 198 184 264 198
rect 238 156 264 184
rect 448 126 474 201
rect 562 126 588 280
rect 772 156 798 412
rect 874 330 900 412
rect 976 398 1002 412
rect 972 384 1032 398
rect 972 352 986 384
rect 1018 352 1032 384
rect 972 338 1032 352
rect 844 316 904 330
rect 844 284 858 316
rect 890 284 904 316
rect 844 270 904 284
rect 874 156 900 270
rect 976 244 1002 338
rect 936 230 1002 244
rect 936 198 950 230
rect 982 198 1002 230
rect 936 184 1002 198
rect 1068 234 1094 412
rect 1130 316 1190 330
rect 1130 284 1144 316
rect 1176 310 1190 316
rect 1272 320 1298 412
rect 1374 320 1400 412
rect 1272 310 1308 320
rect 1176 284 1308 310
rect 1130 270 1190 284
rect 1272 280 1308 284
rect 1374 280 1410 320
rect 1068 194 1104 234
rect 1282 216 1308 280
rect 1384 216 1410 280
rect 976 156 1002 184
rect 1078 156 1104 194
rect 136 60 162 96
rect 238 60 264 96
rect 448 60 474 96
rect 562 60 588 96
rect 772 60 798 96
rect 874 60 900 96
rect 976 60 1002 96
rect 1078 60 1104 96
rect 1282 60 1308 96
rect 1384 60 1410 96
<< polycont >>
rect 562 636 594 668
rect 746 636 778 668
rect 1180 636 1212 668
rect 110 574 142 606
rect 466 568 498 600
rect 848 568 880 600
rect 314 277 346 309
rect 212 198 244 230
rect 986 352 1018 384
rect 858 284 890 316
rect 950 198 982 230
rect 1144 284 1176 316
<< metal1 >>
rect 0 772 1536 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1536 772
rect 0 712 1536 740
rect 100 606 142 676
rect 100 574 110 606
rect 100 504 142 574
rect 82 458 114 468
rect 82 230 114 426
rect 184 458 216 712
rect 388 636 562 668
rect 594 636 746 668
rect 778 636 788 668
rect 184 416 216 426
rect 286 458 318 468
rect 286 319 318 426
rect 388 458 420 636
rect 848 600 880 610
rect 456 568 466 600
rect 498 568 848 600
rect 286 309 346 319
rect 286 277 314 309
rect 286 267 346 277
rect 212 230 244 240
rect 82 198 212 230
rect 82 142 114 198
rect 212 188 244 198
rect 82 100 114 110
rect 184 142 216 152
rect 184 44 216 110
rect 286 142 318 267
rect 286 100 318 110
rect 388 142 420 426
rect 497 458 539 468
rect 497 426 502 458
rect 534 426 539 458
rect 497 398 539 426
rect 497 358 498 398
rect 538 358 539 398
rect 497 349 539 358
rect 616 458 648 568
rect 848 558 880 568
rect 388 100 420 110
rect 502 142 534 152
rect 502 44 534 110
rect 616 142 648 426
rect 708 458 750 468
rect 708 426 718 458
rect 708 230 750 426
rect 922 458 954 712
rect 922 416 954 426
rect 998 636 1180 668
rect 1212 636 1222 668
rect 998 384 1030 636
rect 1218 558 1260 568
rect 1250 526 1260 558
rect 976 352 986 384
rect 1018 352 1030 384
rect 1116 458 1148 468
rect 1116 326 1148 426
rect 1218 458 1260 526
rect 1250 426 1260 458
rect 1116 316 1176 326
rect 848 284 858 316
rect 890 284 1144 316
rect 950 230 982 240
rect 708 198 950 230
rect 616 100 648 110
rect 718 142 750 152
rect 718 44 750 110
rect 820 142 852 198
rect 950 188 982 198
rect 820 100 852 110
rect 922 142 954 152
rect 922 44 954 110
rect 1024 142 1066 284
rect 1144 274 1176 284
rect 1056 110 1066 142
rect 1024 100 1066 110
rect 1126 142 1158 152
rect 1126 44 1158 110
rect 1218 142 1260 426
rect 1320 558 1352 712
rect 1320 458 1352 526
rect 1320 416 1352 426
rect 1422 558 1464 568
rect 1454 526 1464 558
rect 1422 458 1464 526
rect 1454 426 1464 458
rect 1218 110 1228 142
rect 1218 100 1260 110
rect 1330 142 1362 152
rect 1330 44 1362 110
rect 1422 142 1464 426
rect 1422 110 1432 142
rect 1422 100 1464 110
rect 0 16 1536 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1536 16
rect 0 -44 1536 -16
<< via1 >>
rect 498 358 538 398
<< metal2 >>
rect 0 398 1536 408
rect 0 358 498 398
rect 538 358 1536 398
rect 0 348 1536 358
<< labels >>
rlabel metal1 100 504 142 676 0 D
port 1 nsew signal input
rlabel metal2 0 348 1536 408 0 PC
port 2 nsew clock input abutment
rlabel metal1 1422 100 1464 568 0 Q
port 3 nsew signal output
rlabel metal1 1218 100 1260 568 0 Q_N
port 4 nsew signal output
rlabel metal1 0 712 1536 800 0 VDD
port 5 nsew power bidirectional abutment
rlabel metal1 0 -44 1536 44 0 VSS
port 6 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1536 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
