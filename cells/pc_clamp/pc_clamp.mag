magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1888 2001 15088 20688
rect -2000 112 15088 2001
rect -2000 -2000 2001 112
rect 3300 -1800 9900 112
<< nwell >>
rect 236 2236 12964 18564
<< nmos >>
rect 5618 1000 5644 1400
rect 5720 1000 5746 1400
rect 5822 1000 5848 1400
rect 5924 1000 5950 1400
rect 6026 1000 6052 1400
rect 6128 1000 6154 1400
rect 6230 1000 6256 1400
rect 6332 1000 6358 1400
rect 6434 1000 6460 1400
rect 6536 1000 6562 1400
rect 6638 1000 6664 1400
rect 6740 1000 6766 1400
rect 6842 1000 6868 1400
rect 6944 1000 6970 1400
rect 7046 1000 7072 1400
rect 7148 1000 7174 1400
rect 7250 1000 7276 1400
rect 7352 1000 7378 1400
rect 7454 1000 7480 1400
rect 7556 1000 7582 1400
<< ndiff >>
rect 5550 1386 5618 1400
rect 5550 1354 5564 1386
rect 5596 1354 5618 1386
rect 5550 1318 5618 1354
rect 5550 1286 5564 1318
rect 5596 1286 5618 1318
rect 5550 1250 5618 1286
rect 5550 1218 5564 1250
rect 5596 1218 5618 1250
rect 5550 1182 5618 1218
rect 5550 1150 5564 1182
rect 5596 1150 5618 1182
rect 5550 1114 5618 1150
rect 5550 1082 5564 1114
rect 5596 1082 5618 1114
rect 5550 1046 5618 1082
rect 5550 1014 5564 1046
rect 5596 1014 5618 1046
rect 5550 1000 5618 1014
rect 5644 1386 5720 1400
rect 5644 1354 5666 1386
rect 5698 1354 5720 1386
rect 5644 1318 5720 1354
rect 5644 1286 5666 1318
rect 5698 1286 5720 1318
rect 5644 1250 5720 1286
rect 5644 1218 5666 1250
rect 5698 1218 5720 1250
rect 5644 1182 5720 1218
rect 5644 1150 5666 1182
rect 5698 1150 5720 1182
rect 5644 1114 5720 1150
rect 5644 1082 5666 1114
rect 5698 1082 5720 1114
rect 5644 1046 5720 1082
rect 5644 1014 5666 1046
rect 5698 1014 5720 1046
rect 5644 1000 5720 1014
rect 5746 1386 5822 1400
rect 5746 1354 5768 1386
rect 5800 1354 5822 1386
rect 5746 1318 5822 1354
rect 5746 1286 5768 1318
rect 5800 1286 5822 1318
rect 5746 1250 5822 1286
rect 5746 1218 5768 1250
rect 5800 1218 5822 1250
rect 5746 1182 5822 1218
rect 5746 1150 5768 1182
rect 5800 1150 5822 1182
rect 5746 1114 5822 1150
rect 5746 1082 5768 1114
rect 5800 1082 5822 1114
rect 5746 1046 5822 1082
rect 5746 1014 5768 1046
rect 5800 1014 5822 1046
rect 5746 1000 5822 1014
rect 5848 1386 5924 1400
rect 5848 1354 5870 1386
rect 5902 1354 5924 1386
rect 5848 1318 5924 1354
rect 5848 1286 5870 1318
rect 5902 1286 5924 1318
rect 5848 1250 5924 1286
rect 5848 1218 5870 1250
rect 5902 1218 5924 1250
rect 5848 1182 5924 1218
rect 5848 1150 5870 1182
rect 5902 1150 5924 1182
rect 5848 1114 5924 1150
rect 5848 1082 5870 1114
rect 5902 1082 5924 1114
rect 5848 1046 5924 1082
rect 5848 1014 5870 1046
rect 5902 1014 5924 1046
rect 5848 1000 5924 1014
rect 5950 1386 6026 1400
rect 5950 1354 5972 1386
rect 6004 1354 6026 1386
rect 5950 1318 6026 1354
rect 5950 1286 5972 1318
rect 6004 1286 6026 1318
rect 5950 1250 6026 1286
rect 5950 1218 5972 1250
rect 6004 1218 6026 1250
rect 5950 1182 6026 1218
rect 5950 1150 5972 1182
rect 6004 1150 6026 1182
rect 5950 1114 6026 1150
rect 5950 1082 5972 1114
rect 6004 1082 6026 1114
rect 5950 1046 6026 1082
rect 5950 1014 5972 1046
rect 6004 1014 6026 1046
rect 5950 1000 6026 1014
rect 6052 1386 6128 1400
rect 6052 1354 6074 1386
rect 6106 1354 6128 1386
rect 6052 1318 6128 1354
rect 6052 1286 6074 1318
rect 6106 1286 6128 1318
rect 6052 1250 6128 1286
rect 6052 1218 6074 1250
rect 6106 1218 6128 1250
rect 6052 1182 6128 1218
rect 6052 1150 6074 1182
rect 6106 1150 6128 1182
rect 6052 1114 6128 1150
rect 6052 1082 6074 1114
rect 6106 1082 6128 1114
rect 6052 1046 6128 1082
rect 6052 1014 6074 1046
rect 6106 1014 6128 1046
rect 6052 1000 6128 1014
rect 6154 1386 6230 1400
rect 6154 1354 6176 1386
rect 6208 1354 6230 1386
rect 6154 1318 6230 1354
rect 6154 1286 6176 1318
rect 6208 1286 6230 1318
rect 6154 1250 6230 1286
rect 6154 1218 6176 1250
rect 6208 1218 6230 1250
rect 6154 1182 6230 1218
rect 6154 1150 6176 1182
rect 6208 1150 6230 1182
rect 6154 1114 6230 1150
rect 6154 1082 6176 1114
rect 6208 1082 6230 1114
rect 6154 1046 6230 1082
rect 6154 1014 6176 1046
rect 6208 1014 6230 1046
rect 6154 1000 6230 1014
rect 6256 1386 6332 1400
rect 6256 1354 6278 1386
rect 6310 1354 6332 1386
rect 6256 1318 6332 1354
rect 6256 1286 6278 1318
rect 6310 1286 6332 1318
rect 6256 1250 6332 1286
rect 6256 1218 6278 1250
rect 6310 1218 6332 1250
rect 6256 1182 6332 1218
rect 6256 1150 6278 1182
rect 6310 1150 6332 1182
rect 6256 1114 6332 1150
rect 6256 1082 6278 1114
rect 6310 1082 6332 1114
rect 6256 1046 6332 1082
rect 6256 1014 6278 1046
rect 6310 1014 6332 1046
rect 6256 1000 6332 1014
rect 6358 1386 6434 1400
rect 6358 1354 6380 1386
rect 6412 1354 6434 1386
rect 6358 1318 6434 1354
rect 6358 1286 6380 1318
rect 6412 1286 6434 1318
rect 6358 1250 6434 1286
rect 6358 1218 6380 1250
rect 6412 1218 6434 1250
rect 6358 1182 6434 1218
rect 6358 1150 6380 1182
rect 6412 1150 6434 1182
rect 6358 1114 6434 1150
rect 6358 1082 6380 1114
rect 6412 1082 6434 1114
rect 6358 1046 6434 1082
rect 6358 1014 6380 1046
rect 6412 1014 6434 1046
rect 6358 1000 6434 1014
rect 6460 1386 6536 1400
rect 6460 1354 6482 1386
rect 6514 1354 6536 1386
rect 6460 1318 6536 1354
rect 6460 1286 6482 1318
rect 6514 1286 6536 1318
rect 6460 1250 6536 1286
rect 6460 1218 6482 1250
rect 6514 1218 6536 1250
rect 6460 1182 6536 1218
rect 6460 1150 6482 1182
rect 6514 1150 6536 1182
rect 6460 1114 6536 1150
rect 6460 1082 6482 1114
rect 6514 1082 6536 1114
rect 6460 1046 6536 1082
rect 6460 1014 6482 1046
rect 6514 1014 6536 1046
rect 6460 1000 6536 1014
rect 6562 1386 6638 1400
rect 6562 1354 6584 1386
rect 6616 1354 6638 1386
rect 6562 1318 6638 1354
rect 6562 1286 6584 1318
rect 6616 1286 6638 1318
rect 6562 1250 6638 1286
rect 6562 1218 6584 1250
rect 6616 1218 6638 1250
rect 6562 1182 6638 1218
rect 6562 1150 6584 1182
rect 6616 1150 6638 1182
rect 6562 1114 6638 1150
rect 6562 1082 6584 1114
rect 6616 1082 6638 1114
rect 6562 1046 6638 1082
rect 6562 1014 6584 1046
rect 6616 1014 6638 1046
rect 6562 1000 6638 1014
rect 6664 1386 6740 1400
rect 6664 1354 6686 1386
rect 6718 1354 6740 1386
rect 6664 1318 6740 1354
rect 6664 1286 6686 1318
rect 6718 1286 6740 1318
rect 6664 1250 6740 1286
rect 6664 1218 6686 1250
rect 6718 1218 6740 1250
rect 6664 1182 6740 1218
rect 6664 1150 6686 1182
rect 6718 1150 6740 1182
rect 6664 1114 6740 1150
rect 6664 1082 6686 1114
rect 6718 1082 6740 1114
rect 6664 1046 6740 1082
rect 6664 1014 6686 1046
rect 6718 1014 6740 1046
rect 6664 1000 6740 1014
rect 6766 1386 6842 1400
rect 6766 1354 6788 1386
rect 6820 1354 6842 1386
rect 6766 1318 6842 1354
rect 6766 1286 6788 1318
rect 6820 1286 6842 1318
rect 6766 1250 6842 1286
rect 6766 1218 6788 1250
rect 6820 1218 6842 1250
rect 6766 1182 6842 1218
rect 6766 1150 6788 1182
rect 6820 1150 6842 1182
rect 6766 1114 6842 1150
rect 6766 1082 6788 1114
rect 6820 1082 6842 1114
rect 6766 1046 6842 1082
rect 6766 1014 6788 1046
rect 6820 1014 6842 1046
rect 6766 1000 6842 1014
rect 6868 1386 6944 1400
rect 6868 1354 6890 1386
rect 6922 1354 6944 1386
rect 6868 1318 6944 1354
rect 6868 1286 6890 1318
rect 6922 1286 6944 1318
rect 6868 1250 6944 1286
rect 6868 1218 6890 1250
rect 6922 1218 6944 1250
rect 6868 1182 6944 1218
rect 6868 1150 6890 1182
rect 6922 1150 6944 1182
rect 6868 1114 6944 1150
rect 6868 1082 6890 1114
rect 6922 1082 6944 1114
rect 6868 1046 6944 1082
rect 6868 1014 6890 1046
rect 6922 1014 6944 1046
rect 6868 1000 6944 1014
rect 6970 1386 7046 1400
rect 6970 1354 6992 1386
rect 7024 1354 7046 1386
rect 6970 1318 7046 1354
rect 6970 1286 6992 1318
rect 7024 1286 7046 1318
rect 6970 1250 7046 1286
rect 6970 1218 6992 1250
rect 7024 1218 7046 1250
rect 6970 1182 7046 1218
rect 6970 1150 6992 1182
rect 7024 1150 7046 1182
rect 6970 1114 7046 1150
rect 6970 1082 6992 1114
rect 7024 1082 7046 1114
rect 6970 1046 7046 1082
rect 6970 1014 6992 1046
rect 7024 1014 7046 1046
rect 6970 1000 7046 1014
rect 7072 1386 7148 1400
rect 7072 1354 7094 1386
rect 7126 1354 7148 1386
rect 7072 1318 7148 1354
rect 7072 1286 7094 1318
rect 7126 1286 7148 1318
rect 7072 1250 7148 1286
rect 7072 1218 7094 1250
rect 7126 1218 7148 1250
rect 7072 1182 7148 1218
rect 7072 1150 7094 1182
rect 7126 1150 7148 1182
rect 7072 1114 7148 1150
rect 7072 1082 7094 1114
rect 7126 1082 7148 1114
rect 7072 1046 7148 1082
rect 7072 1014 7094 1046
rect 7126 1014 7148 1046
rect 7072 1000 7148 1014
rect 7174 1386 7250 1400
rect 7174 1354 7196 1386
rect 7228 1354 7250 1386
rect 7174 1318 7250 1354
rect 7174 1286 7196 1318
rect 7228 1286 7250 1318
rect 7174 1250 7250 1286
rect 7174 1218 7196 1250
rect 7228 1218 7250 1250
rect 7174 1182 7250 1218
rect 7174 1150 7196 1182
rect 7228 1150 7250 1182
rect 7174 1114 7250 1150
rect 7174 1082 7196 1114
rect 7228 1082 7250 1114
rect 7174 1046 7250 1082
rect 7174 1014 7196 1046
rect 7228 1014 7250 1046
rect 7174 1000 7250 1014
rect 7276 1386 7352 1400
rect 7276 1354 7298 1386
rect 7330 1354 7352 1386
rect 7276 1318 7352 1354
rect 7276 1286 7298 1318
rect 7330 1286 7352 1318
rect 7276 1250 7352 1286
rect 7276 1218 7298 1250
rect 7330 1218 7352 1250
rect 7276 1182 7352 1218
rect 7276 1150 7298 1182
rect 7330 1150 7352 1182
rect 7276 1114 7352 1150
rect 7276 1082 7298 1114
rect 7330 1082 7352 1114
rect 7276 1046 7352 1082
rect 7276 1014 7298 1046
rect 7330 1014 7352 1046
rect 7276 1000 7352 1014
rect 7378 1386 7454 1400
rect 7378 1354 7400 1386
rect 7432 1354 7454 1386
rect 7378 1318 7454 1354
rect 7378 1286 7400 1318
rect 7432 1286 7454 1318
rect 7378 1250 7454 1286
rect 7378 1218 7400 1250
rect 7432 1218 7454 1250
rect 7378 1182 7454 1218
rect 7378 1150 7400 1182
rect 7432 1150 7454 1182
rect 7378 1114 7454 1150
rect 7378 1082 7400 1114
rect 7432 1082 7454 1114
rect 7378 1046 7454 1082
rect 7378 1014 7400 1046
rect 7432 1014 7454 1046
rect 7378 1000 7454 1014
rect 7480 1386 7556 1400
rect 7480 1354 7502 1386
rect 7534 1354 7556 1386
rect 7480 1318 7556 1354
rect 7480 1286 7502 1318
rect 7534 1286 7556 1318
rect 7480 1250 7556 1286
rect 7480 1218 7502 1250
rect 7534 1218 7556 1250
rect 7480 1182 7556 1218
rect 7480 1150 7502 1182
rect 7534 1150 7556 1182
rect 7480 1114 7556 1150
rect 7480 1082 7502 1114
rect 7534 1082 7556 1114
rect 7480 1046 7556 1082
rect 7480 1014 7502 1046
rect 7534 1014 7556 1046
rect 7480 1000 7556 1014
rect 7582 1386 7650 1400
rect 7582 1354 7604 1386
rect 7636 1354 7650 1386
rect 7582 1318 7650 1354
rect 7582 1286 7604 1318
rect 7636 1286 7650 1318
rect 7582 1250 7650 1286
rect 7582 1218 7604 1250
rect 7636 1218 7650 1250
rect 7582 1182 7650 1218
rect 7582 1150 7604 1182
rect 7636 1150 7650 1182
rect 7582 1114 7650 1150
rect 7582 1082 7604 1114
rect 7636 1082 7650 1114
rect 7582 1046 7650 1082
rect 7582 1014 7604 1046
rect 7636 1014 7650 1046
rect 7582 1000 7650 1014
<< ndiffc >>
rect 5564 1354 5596 1386
rect 5564 1286 5596 1318
rect 5564 1218 5596 1250
rect 5564 1150 5596 1182
rect 5564 1082 5596 1114
rect 5564 1014 5596 1046
rect 5666 1354 5698 1386
rect 5666 1286 5698 1318
rect 5666 1218 5698 1250
rect 5666 1150 5698 1182
rect 5666 1082 5698 1114
rect 5666 1014 5698 1046
rect 5768 1354 5800 1386
rect 5768 1286 5800 1318
rect 5768 1218 5800 1250
rect 5768 1150 5800 1182
rect 5768 1082 5800 1114
rect 5768 1014 5800 1046
rect 5870 1354 5902 1386
rect 5870 1286 5902 1318
rect 5870 1218 5902 1250
rect 5870 1150 5902 1182
rect 5870 1082 5902 1114
rect 5870 1014 5902 1046
rect 5972 1354 6004 1386
rect 5972 1286 6004 1318
rect 5972 1218 6004 1250
rect 5972 1150 6004 1182
rect 5972 1082 6004 1114
rect 5972 1014 6004 1046
rect 6074 1354 6106 1386
rect 6074 1286 6106 1318
rect 6074 1218 6106 1250
rect 6074 1150 6106 1182
rect 6074 1082 6106 1114
rect 6074 1014 6106 1046
rect 6176 1354 6208 1386
rect 6176 1286 6208 1318
rect 6176 1218 6208 1250
rect 6176 1150 6208 1182
rect 6176 1082 6208 1114
rect 6176 1014 6208 1046
rect 6278 1354 6310 1386
rect 6278 1286 6310 1318
rect 6278 1218 6310 1250
rect 6278 1150 6310 1182
rect 6278 1082 6310 1114
rect 6278 1014 6310 1046
rect 6380 1354 6412 1386
rect 6380 1286 6412 1318
rect 6380 1218 6412 1250
rect 6380 1150 6412 1182
rect 6380 1082 6412 1114
rect 6380 1014 6412 1046
rect 6482 1354 6514 1386
rect 6482 1286 6514 1318
rect 6482 1218 6514 1250
rect 6482 1150 6514 1182
rect 6482 1082 6514 1114
rect 6482 1014 6514 1046
rect 6584 1354 6616 1386
rect 6584 1286 6616 1318
rect 6584 1218 6616 1250
rect 6584 1150 6616 1182
rect 6584 1082 6616 1114
rect 6584 1014 6616 1046
rect 6686 1354 6718 1386
rect 6686 1286 6718 1318
rect 6686 1218 6718 1250
rect 6686 1150 6718 1182
rect 6686 1082 6718 1114
rect 6686 1014 6718 1046
rect 6788 1354 6820 1386
rect 6788 1286 6820 1318
rect 6788 1218 6820 1250
rect 6788 1150 6820 1182
rect 6788 1082 6820 1114
rect 6788 1014 6820 1046
rect 6890 1354 6922 1386
rect 6890 1286 6922 1318
rect 6890 1218 6922 1250
rect 6890 1150 6922 1182
rect 6890 1082 6922 1114
rect 6890 1014 6922 1046
rect 6992 1354 7024 1386
rect 6992 1286 7024 1318
rect 6992 1218 7024 1250
rect 6992 1150 7024 1182
rect 6992 1082 7024 1114
rect 6992 1014 7024 1046
rect 7094 1354 7126 1386
rect 7094 1286 7126 1318
rect 7094 1218 7126 1250
rect 7094 1150 7126 1182
rect 7094 1082 7126 1114
rect 7094 1014 7126 1046
rect 7196 1354 7228 1386
rect 7196 1286 7228 1318
rect 7196 1218 7228 1250
rect 7196 1150 7228 1182
rect 7196 1082 7228 1114
rect 7196 1014 7228 1046
rect 7298 1354 7330 1386
rect 7298 1286 7330 1318
rect 7298 1218 7330 1250
rect 7298 1150 7330 1182
rect 7298 1082 7330 1114
rect 7298 1014 7330 1046
rect 7400 1354 7432 1386
rect 7400 1286 7432 1318
rect 7400 1218 7432 1250
rect 7400 1150 7432 1182
rect 7400 1082 7432 1114
rect 7400 1014 7432 1046
rect 7502 1354 7534 1386
rect 7502 1286 7534 1318
rect 7502 1218 7534 1250
rect 7502 1150 7534 1182
rect 7502 1082 7534 1114
rect 7502 1014 7534 1046
rect 7604 1354 7636 1386
rect 7604 1286 7636 1318
rect 7604 1218 7636 1250
rect 7604 1150 7636 1182
rect 7604 1082 7636 1114
rect 7604 1014 7636 1046
<< psubdiff >>
rect 5300 416 7900 480
rect 5300 384 5340 416
rect 5372 384 5412 416
rect 5444 384 5484 416
rect 5516 384 5556 416
rect 5588 384 5628 416
rect 5660 384 5700 416
rect 5732 384 5772 416
rect 5804 384 5844 416
rect 5876 384 5916 416
rect 5948 384 5988 416
rect 6020 384 6060 416
rect 6092 384 6132 416
rect 6164 384 6204 416
rect 6236 384 6276 416
rect 6308 384 6348 416
rect 6380 384 6420 416
rect 6452 384 6492 416
rect 6524 384 6564 416
rect 6596 384 6636 416
rect 6668 384 6708 416
rect 6740 384 6780 416
rect 6812 384 6852 416
rect 6884 384 6924 416
rect 6956 384 6996 416
rect 7028 384 7068 416
rect 7100 384 7140 416
rect 7172 384 7212 416
rect 7244 384 7284 416
rect 7316 384 7356 416
rect 7388 384 7428 416
rect 7460 384 7500 416
rect 7532 384 7572 416
rect 7604 384 7644 416
rect 7676 384 7716 416
rect 7748 384 7788 416
rect 7820 384 7900 416
rect 5300 320 7900 384
<< nsubdiff >>
rect 298 18488 12902 18502
rect 298 18456 390 18488
rect 12810 18456 12902 18488
rect 298 18442 12902 18456
rect 298 18410 358 18442
rect 298 2390 312 18410
rect 344 2390 358 18410
rect 12842 18410 12902 18442
rect 298 2358 358 2390
rect 12842 2390 12856 18410
rect 12888 2390 12902 18410
rect 12842 2358 12902 2390
rect 298 2344 12902 2358
rect 298 2312 390 2344
rect 12810 2312 12902 2344
rect 298 2298 12902 2312
<< psubdiffcont >>
rect 5340 384 5372 416
rect 5412 384 5444 416
rect 5484 384 5516 416
rect 5556 384 5588 416
rect 5628 384 5660 416
rect 5700 384 5732 416
rect 5772 384 5804 416
rect 5844 384 5876 416
rect 5916 384 5948 416
rect 5988 384 6020 416
rect 6060 384 6092 416
rect 6132 384 6164 416
rect 6204 384 6236 416
rect 6276 384 6308 416
rect 6348 384 6380 416
rect 6420 384 6452 416
rect 6492 384 6524 416
rect 6564 384 6596 416
rect 6636 384 6668 416
rect 6708 384 6740 416
rect 6780 384 6812 416
rect 6852 384 6884 416
rect 6924 384 6956 416
rect 6996 384 7028 416
rect 7068 384 7100 416
rect 7140 384 7172 416
rect 7212 384 7244 416
rect 7284 384 7316 416
rect 7356 384 7388 416
rect 7428 384 7460 416
rect 7500 384 7532 416
rect 7572 384 7604 416
rect 7644 384 7676 416
rect 7716 384 7748 416
rect 7788 384 7820 416
<< nsubdiffcont >>
rect 390 18456 12810 18488
rect 312 2390 344 18410
rect 12856 2390 12888 18410
rect 390 2312 12810 2344
<< poly >>
rect 5618 1400 5644 1436
rect 5720 1400 5746 1436
rect 5822 1400 5848 1436
rect 5924 1400 5950 1436
rect 6026 1400 6052 1436
rect 6128 1400 6154 1436
rect 6230 1400 6256 1436
rect 6332 1400 6358 1436
rect 6434 1400 6460 1436
rect 6536 1400 6562 1436
rect 6638 1400 6664 1436
rect 6740 1400 6766 1436
rect 6842 1400 6868 1436
rect 6944 1400 6970 1436
rect 7046 1400 7072 1436
rect 7148 1400 7174 1436
rect 7250 1400 7276 1436
rect 7352 1400 7378 1436
rect 7454 1400 7480 1436
rect 7556 1400 7582 1436
rect 5376 892 5436 906
rect 5376 860 5390 892
rect 5422 890 5436 892
rect 5618 890 5644 1000
rect 5720 890 5746 1000
rect 5822 890 5848 1000
rect 5924 890 5950 1000
rect 6026 890 6052 1000
rect 6128 890 6154 1000
rect 6230 890 6256 1000
rect 6332 890 6358 1000
rect 6434 890 6460 1000
rect 6536 890 6562 1000
rect 6638 890 6664 1000
rect 6740 890 6766 1000
rect 6842 890 6868 1000
rect 6944 890 6970 1000
rect 7046 890 7072 1000
rect 7148 890 7174 1000
rect 7250 890 7276 1000
rect 7352 890 7378 1000
rect 7454 890 7480 1000
rect 7556 890 7582 1000
rect 5422 860 7600 890
rect 5376 858 7600 860
rect 5376 846 5436 858
<< polycont >>
rect 5390 860 5422 892
<< pdiode >>
rect 400 18276 12800 18400
rect 400 2524 524 18276
rect 4361 2524 4681 18276
rect 8519 2524 8839 18276
rect 12676 2524 12800 18276
rect 400 2400 12800 2524
<< pdiodecont >>
rect 524 2524 4361 18276
rect 4681 2524 8519 18276
rect 8839 2524 12676 18276
<< metal1 >>
rect 112 18648 13088 18688
rect 112 18528 400 18648
rect 12800 18528 13088 18648
rect 112 18488 13088 18528
rect 112 18456 390 18488
rect 12810 18456 13088 18488
rect 112 18410 344 18456
rect 112 2390 312 18410
rect 12856 18410 13088 18456
rect 464 18276 4421 18336
rect 464 2524 524 18276
rect 4361 2524 4421 18276
rect 464 2464 4421 2524
rect 4621 18276 8579 18336
rect 4621 2524 4681 18276
rect 8519 2524 8579 18276
rect 4621 2464 8579 2524
rect 8779 18276 12736 18336
rect 8779 2524 8839 18276
rect 12676 2524 12736 18276
rect 8779 2464 12736 2524
rect 112 2344 344 2390
rect 12888 2390 13088 18410
rect 12856 2344 13088 2390
rect 112 2312 390 2344
rect 12810 2312 13088 2344
rect 112 2112 13088 2312
rect 5550 1860 7650 1900
rect 5550 1540 5590 1860
rect 7610 1540 7650 1860
rect 5550 1500 7650 1540
rect 5564 1386 5596 1396
rect 5564 1318 5596 1354
rect 5564 1250 5596 1286
rect 5564 1182 5596 1218
rect 5564 1114 5596 1150
rect 5564 1046 5596 1082
rect 5380 892 5432 904
rect 5380 860 5390 892
rect 5422 860 5432 892
rect 5380 600 5432 860
rect 5564 600 5596 1014
rect 5666 1386 5698 1500
rect 5666 1318 5698 1354
rect 5666 1250 5698 1286
rect 5666 1182 5698 1218
rect 5666 1114 5698 1150
rect 5666 1046 5698 1082
rect 5666 1004 5698 1014
rect 5768 1386 5800 1396
rect 5768 1318 5800 1354
rect 5768 1250 5800 1286
rect 5768 1182 5800 1218
rect 5768 1114 5800 1150
rect 5768 1046 5800 1082
rect 5768 600 5800 1014
rect 5870 1386 5902 1500
rect 5870 1318 5902 1354
rect 5870 1250 5902 1286
rect 5870 1182 5902 1218
rect 5870 1114 5902 1150
rect 5870 1046 5902 1082
rect 5870 1004 5902 1014
rect 5972 1386 6004 1396
rect 5972 1318 6004 1354
rect 5972 1250 6004 1286
rect 5972 1182 6004 1218
rect 5972 1114 6004 1150
rect 5972 1046 6004 1082
rect 5972 600 6004 1014
rect 6074 1386 6106 1500
rect 6074 1318 6106 1354
rect 6074 1250 6106 1286
rect 6074 1182 6106 1218
rect 6074 1114 6106 1150
rect 6074 1046 6106 1082
rect 6074 1004 6106 1014
rect 6176 1386 6208 1396
rect 6176 1318 6208 1354
rect 6176 1250 6208 1286
rect 6176 1182 6208 1218
rect 6176 1114 6208 1150
rect 6176 1046 6208 1082
rect 6176 600 6208 1014
rect 6278 1386 6310 1500
rect 6278 1318 6310 1354
rect 6278 1250 6310 1286
rect 6278 1182 6310 1218
rect 6278 1114 6310 1150
rect 6278 1046 6310 1082
rect 6278 1004 6310 1014
rect 6380 1386 6412 1396
rect 6380 1318 6412 1354
rect 6380 1250 6412 1286
rect 6380 1182 6412 1218
rect 6380 1114 6412 1150
rect 6380 1046 6412 1082
rect 6380 600 6412 1014
rect 6482 1386 6514 1500
rect 6482 1318 6514 1354
rect 6482 1250 6514 1286
rect 6482 1182 6514 1218
rect 6482 1114 6514 1150
rect 6482 1046 6514 1082
rect 6482 1004 6514 1014
rect 6584 1386 6616 1396
rect 6584 1318 6616 1354
rect 6584 1250 6616 1286
rect 6584 1182 6616 1218
rect 6584 1114 6616 1150
rect 6584 1046 6616 1082
rect 6584 600 6616 1014
rect 6686 1386 6718 1500
rect 6686 1318 6718 1354
rect 6686 1250 6718 1286
rect 6686 1182 6718 1218
rect 6686 1114 6718 1150
rect 6686 1046 6718 1082
rect 6686 1004 6718 1014
rect 6788 1386 6820 1396
rect 6788 1318 6820 1354
rect 6788 1250 6820 1286
rect 6788 1182 6820 1218
rect 6788 1114 6820 1150
rect 6788 1046 6820 1082
rect 6788 600 6820 1014
rect 6890 1386 6922 1500
rect 6890 1318 6922 1354
rect 6890 1250 6922 1286
rect 6890 1182 6922 1218
rect 6890 1114 6922 1150
rect 6890 1046 6922 1082
rect 6890 1004 6922 1014
rect 6992 1386 7024 1396
rect 6992 1318 7024 1354
rect 6992 1250 7024 1286
rect 6992 1182 7024 1218
rect 6992 1114 7024 1150
rect 6992 1046 7024 1082
rect 6992 600 7024 1014
rect 7094 1386 7126 1500
rect 7094 1318 7126 1354
rect 7094 1250 7126 1286
rect 7094 1182 7126 1218
rect 7094 1114 7126 1150
rect 7094 1046 7126 1082
rect 7094 1004 7126 1014
rect 7196 1386 7228 1396
rect 7196 1318 7228 1354
rect 7196 1250 7228 1286
rect 7196 1182 7228 1218
rect 7196 1114 7228 1150
rect 7196 1046 7228 1082
rect 7196 600 7228 1014
rect 7298 1386 7330 1500
rect 7298 1318 7330 1354
rect 7298 1250 7330 1286
rect 7298 1182 7330 1218
rect 7298 1114 7330 1150
rect 7298 1046 7330 1082
rect 7298 1004 7330 1014
rect 7400 1386 7432 1396
rect 7400 1318 7432 1354
rect 7400 1250 7432 1286
rect 7400 1182 7432 1218
rect 7400 1114 7432 1150
rect 7400 1046 7432 1082
rect 7400 600 7432 1014
rect 7502 1386 7534 1500
rect 7502 1318 7534 1354
rect 7502 1250 7534 1286
rect 7502 1182 7534 1218
rect 7502 1114 7534 1150
rect 7502 1046 7534 1082
rect 7502 1004 7534 1014
rect 7604 1386 7636 1396
rect 7604 1318 7636 1354
rect 7604 1250 7636 1286
rect 7604 1182 7636 1218
rect 7604 1114 7636 1150
rect 7604 1046 7636 1082
rect 7604 600 7636 1014
rect 5300 560 7900 600
rect 5300 240 5340 560
rect 7860 240 7900 560
rect 5300 200 7900 240
<< via1 >>
rect 400 18528 12800 18648
rect 524 2864 4361 17936
rect 4681 2864 8519 17936
rect 8839 2864 12676 17936
rect 5590 1540 7610 1860
rect 5340 416 7860 560
rect 5340 384 5372 416
rect 5372 384 5412 416
rect 5412 384 5444 416
rect 5444 384 5484 416
rect 5484 384 5516 416
rect 5516 384 5556 416
rect 5556 384 5588 416
rect 5588 384 5628 416
rect 5628 384 5660 416
rect 5660 384 5700 416
rect 5700 384 5732 416
rect 5732 384 5772 416
rect 5772 384 5804 416
rect 5804 384 5844 416
rect 5844 384 5876 416
rect 5876 384 5916 416
rect 5916 384 5948 416
rect 5948 384 5988 416
rect 5988 384 6020 416
rect 6020 384 6060 416
rect 6060 384 6092 416
rect 6092 384 6132 416
rect 6132 384 6164 416
rect 6164 384 6204 416
rect 6204 384 6236 416
rect 6236 384 6276 416
rect 6276 384 6308 416
rect 6308 384 6348 416
rect 6348 384 6380 416
rect 6380 384 6420 416
rect 6420 384 6452 416
rect 6452 384 6492 416
rect 6492 384 6524 416
rect 6524 384 6564 416
rect 6564 384 6596 416
rect 6596 384 6636 416
rect 6636 384 6668 416
rect 6668 384 6708 416
rect 6708 384 6740 416
rect 6740 384 6780 416
rect 6780 384 6812 416
rect 6812 384 6852 416
rect 6852 384 6884 416
rect 6884 384 6924 416
rect 6924 384 6956 416
rect 6956 384 6996 416
rect 6996 384 7028 416
rect 7028 384 7068 416
rect 7068 384 7100 416
rect 7100 384 7140 416
rect 7140 384 7172 416
rect 7172 384 7212 416
rect 7212 384 7244 416
rect 7244 384 7284 416
rect 7284 384 7316 416
rect 7316 384 7356 416
rect 7356 384 7388 416
rect 7388 384 7428 416
rect 7428 384 7460 416
rect 7460 384 7500 416
rect 7500 384 7532 416
rect 7532 384 7572 416
rect 7572 384 7604 416
rect 7604 384 7644 416
rect 7644 384 7676 416
rect 7676 384 7716 416
rect 7716 384 7748 416
rect 7748 384 7788 416
rect 7788 384 7820 416
rect 7820 384 7860 416
rect 5340 240 7860 384
<< metal2 >>
rect 112 18648 13088 18688
rect 112 18528 400 18648
rect 12800 18528 13088 18648
rect 112 18488 13088 18528
rect 464 17936 4421 17996
rect 464 2864 524 17936
rect 4361 3124 4421 17936
rect 4621 17936 8579 17996
rect 4621 3124 4681 17936
rect 4361 2864 4681 3124
rect 8519 3124 8579 17936
rect 8779 17936 12736 17996
rect 8779 3124 8839 17936
rect 8519 2864 8839 3124
rect 12676 2864 12736 17936
rect 464 2804 12736 2864
rect 5550 1860 7650 2804
rect 5550 1540 5590 1860
rect 7610 1540 7650 1860
rect 5550 1500 7650 1540
rect 5300 560 7900 600
rect 5300 240 5340 560
rect 7860 240 7900 560
rect 5300 200 7900 240
<< labels >>
rlabel metal2 4621 2804 8579 17996 0 PC
port 1 nsew signal bidirectional
rlabel metal2 112 18488 13088 18688 0 VDD
port 2 nsew power bidirectional
rlabel metal2 5300 200 7900 600 0 VSS
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 13200 18800
string LEFclass BLOCK
<< end >>
