magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1650 3392 2834
rect -2000 -2044 3344 -1650
<< nwell >>
rect -48 350 1392 834
rect 312 274 724 350
<< nmos >>
rect 136 96 162 156
rect 238 96 264 156
rect 448 96 474 126
rect 562 96 588 126
rect 868 96 894 156
rect 970 96 996 156
rect 1072 96 1098 156
rect 1174 96 1200 156
<< pmos >>
rect 136 412 162 472
rect 238 412 264 472
rect 448 336 474 496
rect 562 336 588 496
rect 868 412 894 472
rect 970 412 996 472
rect 1072 412 1098 472
rect 1174 412 1200 472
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
rect 800 142 868 156
rect 588 96 662 110
rect 800 110 814 142
rect 846 110 868 142
rect 800 96 868 110
rect 894 96 970 156
rect 996 142 1072 156
rect 996 110 1018 142
rect 1050 110 1072 142
rect 996 96 1072 110
rect 1098 96 1174 156
rect 1200 142 1268 156
rect 1200 110 1222 142
rect 1254 110 1268 142
rect 1200 96 1268 110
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
rect 374 458 448 496
rect 374 426 388 458
rect 420 426 448 458
rect 374 336 448 426
rect 474 478 562 496
rect 474 446 502 478
rect 534 446 562 478
rect 474 336 562 446
rect 588 458 662 496
rect 588 426 616 458
rect 648 426 662 458
rect 588 336 662 426
rect 800 458 868 472
rect 800 426 814 458
rect 846 426 868 458
rect 800 412 868 426
rect 894 458 970 472
rect 894 426 916 458
rect 948 426 970 458
rect 894 412 970 426
rect 996 458 1072 472
rect 996 426 1018 458
rect 1050 426 1072 458
rect 996 412 1072 426
rect 1098 458 1174 472
rect 1098 426 1120 458
rect 1152 426 1174 458
rect 1098 412 1174 426
rect 1200 458 1320 472
rect 1200 426 1222 458
rect 1254 426 1320 458
rect 1200 412 1320 426
<< ndiffc >>
rect 82 110 114 142
rect 184 110 216 142
rect 286 110 318 142
rect 388 110 420 142
rect 502 110 534 142
rect 616 110 648 142
rect 814 110 846 142
rect 1018 110 1050 142
rect 1222 110 1254 142
<< pdiffc >>
rect 82 426 114 458
rect 184 426 216 458
rect 286 426 318 458
rect 388 426 420 458
rect 502 446 534 478
rect 616 426 648 458
rect 814 426 846 458
rect 916 426 948 458
rect 1018 426 1050 458
rect 1120 426 1152 458
rect 1222 426 1254 458
<< psubdiff >>
rect 0 16 1344 30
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
rect 1312 -16 1344 16
rect 0 -30 1344 -16
<< nsubdiff >>
rect 0 772 1344 786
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
rect 1312 740 1344 772
rect 0 726 1344 740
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
<< poly >>
rect 374 676 434 690
rect 374 644 388 676
rect 420 656 434 676
rect 700 666 760 680
rect 700 656 714 666
rect 420 644 714 656
rect 374 634 714 644
rect 746 656 760 666
rect 746 634 1200 656
rect 374 630 1200 634
rect 700 620 760 630
rect 96 606 162 620
rect 96 574 110 606
rect 142 574 162 606
rect 96 560 162 574
rect 136 472 162 560
rect 238 568 588 594
rect 238 472 264 568
rect 448 496 474 532
rect 562 496 588 568
rect 136 156 162 412
rect 238 244 264 412
rect 300 326 360 340
rect 868 472 894 508
rect 970 472 996 508
rect 1072 472 1098 508
rect 1174 472 1200 630
rect 300 294 314 326
rect 346 320 360 326
rect 448 320 474 336
rect 346 294 474 320
rect 562 300 588 336
rect 300 280 360 294
rect 624 278 684 292
rect 624 258 638 278
rect 198 230 264 244
rect 198 198 212 230
rect 244 198 264 230
rect 198 184 264 198
rect 238 156 264 184
rect 448 246 638 258
rect 670 258 684 278
rect 868 258 894 412
rect 670 246 894 258
rect 448 232 894 246
rect 448 126 474 232
rect 562 182 760 196
rect 562 170 714 182
rect 562 126 588 170
rect 700 150 714 170
rect 746 150 760 182
rect 868 156 894 232
rect 970 244 996 412
rect 1072 350 1098 412
rect 1032 336 1098 350
rect 1032 304 1046 336
rect 1078 304 1098 336
rect 1032 290 1098 304
rect 970 230 1036 244
rect 970 198 990 230
rect 1022 198 1036 230
rect 970 184 1036 198
rect 970 156 996 184
rect 1072 156 1098 290
rect 1174 156 1200 412
rect 700 136 760 150
rect 136 60 162 96
rect 238 60 264 96
rect 448 60 474 96
rect 562 60 588 96
rect 868 60 894 96
rect 970 60 996 96
rect 1072 60 1098 96
rect 1174 60 1200 96
<< polycont >>
rect 388 644 420 676
rect 714 634 746 666
rect 110 574 142 606
rect 314 294 346 326
rect 212 198 244 230
rect 638 246 670 278
rect 714 150 746 182
rect 1046 304 1078 336
rect 990 198 1022 230
<< metal1 >>
rect 0 772 1344 800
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
rect 1312 740 1344 772
rect 0 712 1344 740
rect 100 606 142 676
rect 100 574 110 606
rect 100 504 142 574
rect 82 458 114 468
rect 82 230 114 426
rect 184 458 216 712
rect 378 644 388 676
rect 420 644 430 676
rect 184 416 216 426
rect 286 458 318 468
rect 286 336 318 426
rect 388 458 420 644
rect 492 478 544 712
rect 492 446 502 478
rect 534 446 544 478
rect 714 666 746 676
rect 616 458 648 468
rect 286 326 346 336
rect 286 294 314 326
rect 286 284 346 294
rect 212 230 244 240
rect 82 198 212 230
rect 82 142 114 198
rect 212 188 244 198
rect 82 100 114 110
rect 184 142 216 152
rect 184 44 216 110
rect 286 142 318 284
rect 286 100 318 110
rect 388 142 420 426
rect 388 100 420 110
rect 497 392 539 401
rect 497 352 498 392
rect 538 352 539 392
rect 497 142 539 352
rect 497 110 502 142
rect 534 110 539 142
rect 497 100 539 110
rect 616 288 648 426
rect 616 278 670 288
rect 616 246 638 278
rect 616 236 670 246
rect 616 142 648 236
rect 714 182 746 634
rect 814 458 846 712
rect 814 416 846 426
rect 916 458 948 468
rect 916 336 948 426
rect 1018 458 1050 712
rect 1018 416 1050 426
rect 1120 458 1152 468
rect 1046 336 1078 346
rect 714 140 746 150
rect 814 304 1046 336
rect 814 142 856 304
rect 1046 294 1078 304
rect 990 230 1022 240
rect 1120 230 1152 426
rect 1222 458 1254 712
rect 1222 416 1254 426
rect 1022 198 1264 230
rect 990 188 1022 198
rect 616 100 648 110
rect 846 110 856 142
rect 814 100 856 110
rect 1018 142 1050 152
rect 1018 44 1050 110
rect 1222 142 1264 198
rect 1254 110 1264 142
rect 1222 100 1264 110
rect 0 16 1344 44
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
rect 1312 -16 1344 16
rect 0 -44 1344 -16
<< via1 >>
rect 498 352 538 392
<< metal2 >>
rect 0 392 1344 408
rect 0 352 498 392
rect 538 352 1344 392
rect 0 348 1344 352
<< labels >>
rlabel metal1 100 504 142 676 0 D
port 1 nsew signal input
rlabel metal2 0 348 1344 408 0 PC
port 2 nsew clock input abutment
rlabel metal1 1222 100 1264 230 0 Q
port 3 nsew signal output
rlabel metal1 814 100 856 336 0 Q_N
port 4 nsew signal output
rlabel metal1 0 712 1344 800 0 VDD
port 5 nsew power bidirectional abutment
rlabel metal1 0 -44 1344 44 0 VSS
port 6 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1344 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
