v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 360 10 420 10 {}
N 420 10 540 10 {}
N 540 10 660 10 {}
N 660 10 780 10 {}
N 780 10 900 10 {}
N 900 10 1020 10 {}
N 1020 10 1140 10 {}
N 1140 10 1260 10 {}
N 1260 10 1380 10 {}
N 1380 10 1500 10 {}
N 1500 10 1620 10 {}
N 1620 10 1740 10 {}
N 1740 10 1840 10 {}
N 360 350 420 350 {}
N 420 350 540 350 {}
N 540 350 660 350 {}
N 660 350 780 350 {}
N 780 350 900 350 {}
N 900 350 1020 350 {}
N 1020 350 1140 350 {}
N 1140 350 1260 350 {}
N 1260 350 1380 350 {}
N 1380 350 1500 350 {}
N 1500 350 1620 350 {}
N 1620 350 1740 350 {}
N 1740 350 1780 350 {}
N 1780 350 1840 350 {}
N 420 170 420 200 {}
N 420 200 420 230 {}
N 380 140 380 200 {}
N 380 200 380 260 {}
N 420 10 420 110 {}
N 420 290 420 350 {}
N 300 200 380 200 {}
N 540 170 540 200 {}
N 540 200 540 230 {}
N 500 140 500 200 {}
N 500 200 500 260 {}
N 540 10 540 110 {}
N 540 290 540 350 {}
N 420 200 460 200 {}
N 460 200 500 200 {}
N 660 170 660 200 {}
N 660 200 660 230 {}
N 620 140 620 200 {}
N 620 200 620 260 {}
N 660 10 660 110 {}
N 660 290 660 350 {}
N 780 170 780 200 {}
N 780 200 780 230 {}
N 740 140 740 200 {}
N 740 200 740 260 {}
N 780 10 780 110 {}
N 780 290 780 350 {}
N 660 200 740 200 {}
N 900 170 900 200 {}
N 900 200 900 230 {}
N 860 140 860 200 {}
N 860 200 860 260 {}
N 900 10 900 110 {}
N 900 290 900 350 {}
N 780 200 860 200 {}
N 1020 170 1020 200 {}
N 1020 200 1020 230 {}
N 980 140 980 200 {}
N 980 200 980 260 {}
N 1020 10 1020 110 {}
N 1020 290 1020 350 {}
N 900 200 980 200 {}
N 540 200 620 200 {}
N 1140 170 1140 200 {}
N 1140 200 1140 230 {}
N 1100 140 1100 200 {}
N 1100 200 1100 260 {}
N 1140 10 1140 110 {}
N 1140 290 1140 350 {}
N 1260 170 1260 200 {}
N 1260 200 1260 230 {}
N 1220 140 1220 200 {}
N 1220 200 1220 260 {}
N 1260 10 1260 110 {}
N 1260 290 1260 350 {}
N 1140 200 1220 200 {}
N 1380 170 1380 200 {}
N 1380 200 1380 230 {}
N 1340 140 1340 200 {}
N 1340 200 1340 260 {}
N 1380 10 1380 110 {}
N 1380 290 1380 350 {}
N 1260 200 1340 200 {}
N 1500 170 1500 200 {}
N 1500 200 1500 230 {}
N 1460 140 1460 200 {}
N 1460 200 1460 260 {}
N 1500 10 1500 110 {}
N 1500 290 1500 350 {}
N 1380 200 1460 200 {}
N 1620 170 1620 200 {}
N 1620 200 1620 230 {}
N 1580 140 1580 200 {}
N 1580 200 1580 260 {}
N 1620 10 1620 110 {}
N 1620 290 1620 350 {}
N 1500 200 1580 200 {}
N 1740 170 1740 200 {}
N 1740 200 1740 230 {}
N 1700 140 1700 200 {}
N 1700 200 1700 260 {}
N 1740 10 1740 110 {}
N 1740 290 1740 350 {}
N 1620 200 1700 200 {}
N 1020 200 1100 200 {}
N 1740 200 1780 200 {}
N 1780 200 1780 230 {}
N 1780 290 1780 350 {}
N 360 570 420 570 {}
N 420 570 540 570 {}
N 540 570 660 570 {}
N 660 570 780 570 {}
N 780 570 980 570 {}
N 980 570 1200 570 {}
N 1200 570 1320 570 {}
N 1320 570 1960 570 {}
N 360 910 420 910 {}
N 420 910 540 910 {}
N 540 910 660 910 {}
N 660 910 780 910 {}
N 780 910 980 910 {}
N 980 910 1060 910 {}
N 1060 910 1200 910 {}
N 1200 910 1320 910 {}
N 1320 910 1960 910 {}
N 420 730 420 760 {}
N 420 760 420 790 {}
N 380 700 380 760 {}
N 380 760 380 820 {}
N 420 570 420 670 {}
N 420 850 420 910 {}
N 540 730 540 760 {}
N 540 760 540 790 {}
N 500 700 500 760 {}
N 500 760 500 820 {}
N 540 570 540 670 {}
N 540 850 540 910 {}
N 420 760 500 760 {}
N 660 730 660 760 {}
N 660 760 660 790 {}
N 620 700 620 760 {}
N 620 760 620 820 {}
N 660 570 660 670 {}
N 660 850 660 910 {}
N 540 760 620 760 {}
N 780 730 780 760 {}
N 780 760 780 790 {}
N 740 700 740 760 {}
N 740 760 740 820 {}
N 780 570 780 670 {}
N 780 850 780 910 {}
N 660 760 740 760 {}
N 460 200 460 430 {}
N 260 430 460 430 {}
N 260 430 260 760 {}
N 260 760 380 760 {}
N 980 570 980 600 {}
N 980 660 980 670 {}
N 980 730 980 760 {}
N 980 760 980 790 {}
N 980 760 1060 760 {}
N 1060 760 1060 790 {}
N 980 850 980 910 {}
N 1060 850 1060 910 {}
N 900 630 940 630 {}
N 900 820 940 820 {}
N 900 630 900 760 {}
N 900 760 900 820 {}
N 860 700 940 700 {}
N 860 700 860 880 {}
N 860 880 1010 880 {}
N 1010 820 1010 880 {}
N 1010 820 1020 820 {}
N 780 760 900 760 {}
N 1200 730 1200 760 {}
N 1200 760 1200 790 {}
N 1160 700 1160 760 {}
N 1160 760 1160 820 {}
N 1200 570 1200 670 {}
N 1200 850 1200 910 {}
N 1060 760 1160 760 {}
N 1320 730 1320 760 {}
N 1320 760 1320 790 {}
N 1280 700 1280 760 {}
N 1280 760 1280 820 {}
N 1320 570 1320 670 {}
N 1320 850 1320 910 {}
N 1200 760 1240 760 {}
N 1240 760 1280 760 {}
N 1320 760 1400 760 {}
N 1400 760 2400 760 {}
N 360 1030 1320 1030 {}
N 1320 1030 1440 1030 {}
N 1440 1030 1660 1030 {}
N 1660 1030 1780 1030 {}
N 1780 1030 1900 1030 {}
N 1900 1030 2020 1030 {}
N 2020 1030 2060 1030 {}
N 360 1370 1320 1370 {}
N 1320 1370 1440 1370 {}
N 1440 1370 1660 1370 {}
N 1660 1370 1780 1370 {}
N 1780 1370 1900 1370 {}
N 1900 1370 2020 1370 {}
N 2020 1370 2040 1370 {}
N 2040 1370 2060 1370 {}
N 1320 1190 1320 1220 {}
N 1320 1220 1320 1250 {}
N 1280 1160 1280 1220 {}
N 1280 1220 1280 1280 {}
N 1320 1030 1320 1130 {}
N 1320 1310 1320 1370 {}
N 1240 760 1240 1220 {}
N 1240 1220 1280 1220 {}
N 1440 1190 1440 1220 {}
N 1440 1220 1440 1250 {}
N 1400 1160 1400 1220 {}
N 1400 1220 1400 1280 {}
N 1440 1030 1440 1130 {}
N 1440 1310 1440 1370 {}
N 1320 1220 1400 1220 {}
N 1440 1220 1500 1220 {}
N 1660 1190 1660 1220 {}
N 1660 1220 1660 1250 {}
N 1620 1160 1620 1220 {}
N 1620 1220 1620 1280 {}
N 1660 1030 1660 1130 {}
N 1660 1310 1660 1370 {}
N 1780 1190 1780 1220 {}
N 1780 1220 1780 1250 {}
N 1740 1160 1740 1220 {}
N 1740 1220 1740 1280 {}
N 1780 1030 1780 1130 {}
N 1780 1310 1780 1370 {}
N 1660 1220 1740 1220 {}
N 1900 1190 1900 1220 {}
N 1900 1220 1900 1250 {}
N 1860 1160 1860 1220 {}
N 1860 1220 1860 1280 {}
N 1900 1030 1900 1130 {}
N 1900 1310 1900 1370 {}
N 1780 1220 1860 1220 {}
N 2020 1190 2020 1220 {}
N 2020 1220 2020 1250 {}
N 1980 1160 1980 1220 {}
N 1980 1220 1980 1280 {}
N 2020 1030 2020 1130 {}
N 2020 1310 2020 1370 {}
N 1900 1220 1980 1220 {}
N 1400 760 1400 970 {}
N 1400 970 1580 970 {}
N 1580 970 1580 1220 {}
N 1580 1220 1620 1220 {}
N 2020 1220 2040 1220 {}
N 2040 1220 2040 1250 {}
N 2040 1310 2040 1370 {}
N 360 1610 520 1610 {}
N 520 1610 740 1610 {}
N 740 1610 860 1610 {}
N 860 1610 1960 1610 {}
N 360 1950 520 1950 {}
N 520 1950 600 1950 {}
N 600 1950 740 1950 {}
N 740 1950 860 1950 {}
N 860 1950 1960 1950 {}
N 520 1610 520 1640 {}
N 520 1700 520 1710 {}
N 520 1770 520 1800 {}
N 520 1800 520 1830 {}
N 520 1800 600 1800 {}
N 600 1800 600 1830 {}
N 520 1890 520 1950 {}
N 600 1890 600 1950 {}
N 440 1670 480 1670 {}
N 440 1860 480 1860 {}
N 440 1670 440 1800 {}
N 440 1800 440 1860 {}
N 400 1740 480 1740 {}
N 400 1740 400 1920 {}
N 400 1920 550 1920 {}
N 550 1860 550 1920 {}
N 550 1860 560 1860 {}
N 740 1770 740 1800 {}
N 740 1800 740 1830 {}
N 700 1740 700 1800 {}
N 700 1800 700 1860 {}
N 740 1610 740 1710 {}
N 740 1890 740 1950 {}
N 600 1800 700 1800 {}
N 860 1770 860 1800 {}
N 860 1800 860 1830 {}
N 820 1740 820 1800 {}
N 820 1800 820 1860 {}
N 860 1610 860 1710 {}
N 860 1890 860 1950 {}
N 740 1800 780 1800 {}
N 780 1800 820 1800 {}
N 860 1800 940 1800 {}
N 940 1800 2400 1800 {}
N 360 2070 860 2070 {}
N 860 2070 980 2070 {}
N 980 2070 1200 2070 {}
N 1200 2070 1320 2070 {}
N 1320 2070 1440 2070 {}
N 1440 2070 1560 2070 {}
N 1560 2070 1600 2070 {}
N 360 2410 860 2410 {}
N 860 2410 980 2410 {}
N 980 2410 1200 2410 {}
N 1200 2410 1320 2410 {}
N 1320 2410 1440 2410 {}
N 1440 2410 1560 2410 {}
N 1560 2410 1580 2410 {}
N 1580 2410 1600 2410 {}
N 860 2230 860 2260 {}
N 860 2260 860 2290 {}
N 820 2200 820 2260 {}
N 820 2260 820 2320 {}
N 860 2070 860 2170 {}
N 860 2350 860 2410 {}
N 780 1800 780 2260 {}
N 780 2260 820 2260 {}
N 980 2230 980 2260 {}
N 980 2260 980 2290 {}
N 940 2200 940 2260 {}
N 940 2260 940 2320 {}
N 980 2070 980 2170 {}
N 980 2350 980 2410 {}
N 860 2260 940 2260 {}
N 980 2260 1040 2260 {}
N 1200 2230 1200 2260 {}
N 1200 2260 1200 2290 {}
N 1160 2200 1160 2260 {}
N 1160 2260 1160 2320 {}
N 1200 2070 1200 2170 {}
N 1200 2350 1200 2410 {}
N 1320 2230 1320 2260 {}
N 1320 2260 1320 2290 {}
N 1280 2200 1280 2260 {}
N 1280 2260 1280 2320 {}
N 1320 2070 1320 2170 {}
N 1320 2350 1320 2410 {}
N 1200 2260 1280 2260 {}
N 1440 2230 1440 2260 {}
N 1440 2260 1440 2290 {}
N 1400 2200 1400 2260 {}
N 1400 2260 1400 2320 {}
N 1440 2070 1440 2170 {}
N 1440 2350 1440 2410 {}
N 1320 2260 1400 2260 {}
N 1560 2230 1560 2260 {}
N 1560 2260 1560 2290 {}
N 1520 2200 1520 2260 {}
N 1520 2260 1520 2320 {}
N 1560 2070 1560 2170 {}
N 1560 2350 1560 2410 {}
N 1440 2260 1520 2260 {}
N 940 1800 940 2010 {}
N 940 2010 1120 2010 {}
N 1120 2010 1120 2260 {}
N 1120 2260 1160 2260 {}
N 1560 2260 1580 2260 {}
N 1580 2260 1580 2290 {}
N 1580 2350 1580 2410 {}
N 360 2650 520 2650 {}
N 520 2650 740 2650 {}
N 740 2650 860 2650 {}
N 860 2650 1960 2650 {}
N 360 2990 520 2990 {}
N 520 2990 600 2990 {}
N 600 2990 740 2990 {}
N 740 2990 860 2990 {}
N 860 2990 1960 2990 {}
N 520 2650 520 2680 {}
N 520 2740 520 2750 {}
N 520 2810 520 2840 {}
N 520 2840 520 2870 {}
N 520 2840 600 2840 {}
N 600 2840 600 2870 {}
N 520 2930 520 2990 {}
N 600 2930 600 2990 {}
N 440 2710 480 2710 {}
N 440 2900 480 2900 {}
N 440 2710 440 2840 {}
N 440 2840 440 2900 {}
N 400 2780 480 2780 {}
N 400 2780 400 2960 {}
N 400 2960 550 2960 {}
N 550 2900 550 2960 {}
N 550 2900 560 2900 {}
N 740 2810 740 2840 {}
N 740 2840 740 2870 {}
N 700 2780 700 2840 {}
N 700 2840 700 2900 {}
N 740 2650 740 2750 {}
N 740 2930 740 2990 {}
N 600 2840 700 2840 {}
N 860 2810 860 2840 {}
N 860 2840 860 2870 {}
N 820 2780 820 2840 {}
N 820 2840 820 2900 {}
N 860 2650 860 2750 {}
N 860 2930 860 2990 {}
N 740 2840 780 2840 {}
N 780 2840 820 2840 {}
N 860 2840 940 2840 {}
N 940 2840 1100 2840 {}
N 1100 2840 2400 2840 {}
N 360 3110 860 3110 {}
N 860 3110 980 3110 {}
N 980 3110 1200 3110 {}
N 360 3450 860 3450 {}
N 860 3450 980 3450 {}
N 980 3450 1200 3450 {}
N 860 3270 860 3300 {}
N 860 3300 860 3330 {}
N 820 3240 820 3300 {}
N 820 3300 820 3360 {}
N 860 3110 860 3210 {}
N 860 3390 860 3450 {}
N 780 2840 780 3300 {}
N 780 3300 820 3300 {}
N 980 3270 980 3300 {}
N 980 3300 980 3330 {}
N 940 3240 940 3300 {}
N 940 3300 940 3360 {}
N 980 3110 980 3210 {}
N 980 3390 980 3450 {}
N 860 3300 940 3300 {}
N 980 3300 1040 3300 {}
N 360 3620 580 3620 {}
N 580 3620 1200 3620 {}
N 1200 3620 1460 3620 {}
N 1460 3620 1680 3620 {}
N 1680 3620 1800 3620 {}
N 1800 3620 2000 3620 {}
N 360 4080 580 4080 {}
N 580 4080 700 4080 {}
N 700 4080 760 4080 {}
N 760 4080 1200 4080 {}
N 1200 4080 1460 4080 {}
N 1460 4080 1540 4080 {}
N 1540 4080 1680 4080 {}
N 1680 4080 1800 4080 {}
N 1800 4080 2000 4080 {}
N 580 3620 580 3660 {}
N 580 3720 580 3735 {}
N 580 3735 580 3750 {}
N 580 3735 700 3735 {}
N 700 3735 700 3750 {}
N 580 3810 580 3840 {}
N 580 3840 580 3870 {}
N 700 3810 700 3840 {}
N 700 3840 700 3870 {}
N 580 3840 700 3840 {}
N 580 3930 580 3960 {}
N 580 4020 580 4080 {}
N 700 3930 700 4080 {}
N 500 3780 540 3780 {}
N 500 3900 540 3900 {}
N 500 3780 500 3840 {}
N 500 3840 500 3900 {}
N 1100 2840 1100 3520 {}
N 420 3520 1100 3520 {}
N 420 3520 420 3840 {}
N 420 3840 500 3840 {}
N 700 3840 760 3840 {}
N 760 3780 760 3840 {}
N 760 3780 800 3780 {}
N 760 3720 760 3780 {}
N 760 3720 940 3720 {}
N 940 3720 940 3780 {}
N 940 3780 980 3780 {}
N 760 3840 760 3900 {}
N 760 3960 760 4080 {}
N 1200 3810 1200 3840 {}
N 1200 3840 1200 3870 {}
N 1160 3780 1160 3840 {}
N 1160 3840 1160 3900 {}
N 1200 3620 1200 3750 {}
N 1200 3930 1200 4080 {}
N 760 3840 1160 3840 {}
N 1460 3620 1460 3680 {}
N 1460 3740 1460 3750 {}
N 1460 3810 1460 3840 {}
N 1460 3840 1460 3870 {}
N 1460 3840 1540 3840 {}
N 1540 3840 1540 3870 {}
N 1460 3930 1460 4080 {}
N 1540 3930 1540 4080 {}
N 1380 3710 1420 3710 {}
N 1380 3900 1420 3900 {}
N 1380 3710 1380 3840 {}
N 1380 3840 1380 3900 {}
N 1340 3780 1420 3780 {}
N 1340 3780 1340 3960 {}
N 1340 3960 1490 3960 {}
N 1490 3900 1490 3960 {}
N 1490 3900 1500 3900 {}
N 1200 3840 1380 3840 {}
N 260 760 260 3560 {}
N 260 3560 1340 3560 {}
N 1340 3560 1340 3780 {}
N 1680 3810 1680 3840 {}
N 1680 3840 1680 3870 {}
N 1640 3780 1640 3840 {}
N 1640 3840 1640 3900 {}
N 1680 3620 1680 3750 {}
N 1680 3930 1680 4080 {}
N 1540 3840 1640 3840 {}
N 1800 3810 1800 3840 {}
N 1800 3840 1800 3870 {}
N 1760 3780 1760 3840 {}
N 1760 3840 1760 3900 {}
N 1800 3620 1800 3750 {}
N 1800 3930 1800 4080 {}
N 1680 3840 1760 3840 {}
N 1800 3840 1900 3840 {}
N 1900 3840 2400 3840 {}
N 360 4210 1800 4210 {}
N 1800 4210 1920 4210 {}
N 1920 4210 2000 4210 {}
N 360 4550 1800 4550 {}
N 1800 4550 1920 4550 {}
N 1920 4550 1960 4550 {}
N 1960 4550 2000 4550 {}
N 1800 4370 1800 4400 {}
N 1800 4400 1800 4430 {}
N 1760 4340 1760 4400 {}
N 1760 4400 1760 4460 {}
N 1800 4210 1800 4310 {}
N 1800 4490 1800 4550 {}
N 1920 4370 1920 4400 {}
N 1920 4400 1920 4430 {}
N 1880 4340 1880 4400 {}
N 1880 4400 1880 4460 {}
N 1920 4210 1920 4310 {}
N 1920 4490 1920 4550 {}
N 1800 4400 1880 4400 {}
N 1900 3840 1900 4140 {}
N 1720 4140 1900 4140 {}
N 1720 4140 1720 4400 {}
N 1720 4400 1760 4400 {}
N 1920 4400 1960 4400 {}
N 1960 4400 1960 4430 {}
N 1960 4490 1960 4550 {}
N 1780 200 2100 200 {}
N 2100 200 2100 2600 {}
N 400 2600 2100 2600 {}
N 400 2600 400 2780 {}
N 2040 1220 2140 1220 {}
N 2140 1220 2140 1520 {}
N 440 1520 2140 1520 {}
N 440 1520 440 1670 {}
N 2140 1520 2140 2560 {}
N 440 2560 2140 2560 {}
N 440 2560 440 2710 {}
N 1580 2260 2180 2260 {}
N 2180 520 2180 2260 {}
N 860 520 2180 520 {}
N 860 520 860 700 {}
N 1960 4400 2220 4400 {}
N 2220 1560 2220 4400 {}
N 400 1560 2220 1560 {}
N 400 1560 400 1740 {}
C {lab_pin.sym} 360 10 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 360 350 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 140 0 0 {name=Mibp L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=Mibn L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 140 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 420 260 2 0 {name=l4 lab=vss}
C {ipin.sym} 300 200 0 0 {name=p5 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 520 140 0 0 {name=Micp L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=Micn L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 140 2 0 {name=l6 lab=vdd}
C {lab_pin.sym} 540 260 2 0 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 140 0 0 {name=Mde_1p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=Mde_1n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 140 2 0 {name=l8 lab=vdd}
C {lab_pin.sym} 660 260 2 0 {name=l9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 140 0 0 {name=Mde_2p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 0 0 {name=Mde_2n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 140 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 780 260 2 0 {name=l11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 140 0 0 {name=Mde_3p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 260 0 0 {name=Mde_3n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 140 2 0 {name=l12 lab=vdd}
C {lab_pin.sym} 900 260 2 0 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 140 0 0 {name=Mde_4p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=Mde_4n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 140 2 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1020 260 2 0 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 140 0 0 {name=Mdt_1p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 260 0 0 {name=Mdt_1n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 140 2 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1140 260 2 0 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 140 0 0 {name=Mdt_2p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 260 0 0 {name=Mdt_2n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 140 2 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1260 260 2 0 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 140 0 0 {name=Mdt_3p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 260 0 0 {name=Mdt_3n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 140 2 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1380 260 2 0 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 140 0 0 {name=Mdt_4p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 260 0 0 {name=Mdt_4n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 140 2 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1500 260 2 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 140 0 0 {name=Mdt_5p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=Mdt_5n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 140 2 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1620 260 2 0 {name=l25 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 140 0 0 {name=Mdt_6p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 260 0 0 {name=Mdt_6n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 140 2 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1740 260 2 0 {name=l27 lab=vss}
C {capa.sym} 1780 260 0 0 {name=Cw_clk_late value=2f}
C {lab_pin.sym} 360 570 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 360 910 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=Mdi_1p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 820 0 0 {name=Mdi_1n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 700 2 0 {name=l30 lab=vdd}
C {lab_pin.sym} 420 820 2 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=Mdi_2p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 820 0 0 {name=Mdi_2n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 700 2 0 {name=l32 lab=vdd}
C {lab_pin.sym} 540 820 2 0 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 700 0 0 {name=Mdi_3p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 820 0 0 {name=Mdi_3n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 700 2 0 {name=l34 lab=vdd}
C {lab_pin.sym} 660 820 2 0 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 700 0 0 {name=Mdi_4p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 820 0 0 {name=Mdi_4n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 700 2 0 {name=l36 lab=vdd}
C {lab_pin.sym} 780 820 2 0 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 630 0 0 {name=Mg1pa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 700 0 0 {name=Mg1pb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 820 0 0 {name=Mg1na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 820 0 0 {name=Mg1nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 630 2 0 {name=l38 lab=vdd}
C {lab_pin.sym} 980 700 2 0 {name=l39 lab=vdd}
C {lab_pin.sym} 980 820 2 0 {name=l40 lab=vss}
C {lab_pin.sym} 1060 820 2 0 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1180 700 0 0 {name=Mb1ap L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 820 0 0 {name=Mb1an L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 700 2 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1200 820 2 0 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=Mb1op L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 820 0 0 {name=Mb1on L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 700 2 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1320 820 2 0 {name=l45 lab=vss}
C {opin.sym} 2400 760 2 0 {name=p46 lab=phi1}
C {lab_pin.sym} 360 1030 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 360 1370 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1160 0 0 {name=Mb1cp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1280 0 0 {name=Mb1cn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1160 2 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1320 1280 2 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1420 1160 0 0 {name=Mb1bp L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1280 0 0 {name=Mb1bn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 1160 2 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1440 1280 2 0 {name=l52 lab=vss}
C {opin.sym} 1500 1220 2 0 {name=p53 lab=phi1_b}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1160 0 0 {name=Md2_1p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1280 0 0 {name=Md2_1n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1160 2 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1660 1280 2 0 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1160 0 0 {name=Md2_2p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1280 0 0 {name=Md2_2n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1160 2 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1780 1280 2 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1160 0 0 {name=Md2_3p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1280 0 0 {name=Md2_3n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1160 2 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1900 1280 2 0 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1160 0 0 {name=Md2_4p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1280 0 0 {name=Md2_4n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1160 2 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2020 1280 2 0 {name=l61 lab=vss}
C {capa.sym} 2040 1280 0 0 {name=Cw_phi1_late value=2f}
C {lab_pin.sym} 360 1610 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 360 1950 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 1670 0 0 {name=Mg2pa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 1740 0 0 {name=Mg2pb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 1860 0 0 {name=Mg2na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 1860 0 0 {name=Mg2nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1670 2 0 {name=l64 lab=vdd}
C {lab_pin.sym} 520 1740 2 0 {name=l65 lab=vdd}
C {lab_pin.sym} 520 1860 2 0 {name=l66 lab=vss}
C {lab_pin.sym} 600 1860 2 0 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1740 0 0 {name=Mb2ap L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 1860 0 0 {name=Mb2an L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1740 2 0 {name=l68 lab=vdd}
C {lab_pin.sym} 740 1860 2 0 {name=l69 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1740 0 0 {name=Mb2op L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 1860 0 0 {name=Mb2on L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1740 2 0 {name=l70 lab=vdd}
C {lab_pin.sym} 860 1860 2 0 {name=l71 lab=vss}
C {opin.sym} 2400 1800 2 0 {name=p72 lab=phi2}
C {lab_pin.sym} 360 2070 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 360 2410 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 2200 0 0 {name=Mb2cp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 2320 0 0 {name=Mb2cn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2200 2 0 {name=l75 lab=vdd}
C {lab_pin.sym} 860 2320 2 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 2200 0 0 {name=Mb2bp L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 2320 0 0 {name=Mb2bn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2200 2 0 {name=l77 lab=vdd}
C {lab_pin.sym} 980 2320 2 0 {name=l78 lab=vss}
C {opin.sym} 1040 2260 2 0 {name=p79 lab=phi2_b}
C {sky130_fd_pr/pfet_01v8.sym} 1180 2200 0 0 {name=Md1_1p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2320 0 0 {name=Md1_1n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 2200 2 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1200 2320 2 0 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2200 0 0 {name=Md1_2p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2320 0 0 {name=Md1_2n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2200 2 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1320 2320 2 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1420 2200 0 0 {name=Md1_3p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 2320 0 0 {name=Md1_3n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 2200 2 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1440 2320 2 0 {name=l85 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 2200 0 0 {name=Md1_4p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 2320 0 0 {name=Md1_4n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 2200 2 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1560 2320 2 0 {name=l87 lab=vss}
C {capa.sym} 1580 2320 0 0 {name=Cw_phi2_late value=2f}
C {lab_pin.sym} 360 2650 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 360 2990 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 2710 0 0 {name=Mg4pa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 2780 0 0 {name=Mg4pb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 2900 0 0 {name=Mg4na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 2900 0 0 {name=Mg4nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2710 2 0 {name=l90 lab=vdd}
C {lab_pin.sym} 520 2780 2 0 {name=l91 lab=vdd}
C {lab_pin.sym} 520 2900 2 0 {name=l92 lab=vss}
C {lab_pin.sym} 600 2900 2 0 {name=l93 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 2780 0 0 {name=Mb4ap L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 2900 0 0 {name=Mb4an L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2780 2 0 {name=l94 lab=vdd}
C {lab_pin.sym} 740 2900 2 0 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 2780 0 0 {name=Mb4op L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 2900 0 0 {name=Mb4on L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2780 2 0 {name=l96 lab=vdd}
C {lab_pin.sym} 860 2900 2 0 {name=l97 lab=vss}
C {opin.sym} 2400 2840 2 0 {name=p98 lab=phi2e}
C {lab_pin.sym} 360 3110 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 360 3450 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 3240 0 0 {name=Mb4cp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 3360 0 0 {name=Mb4cn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3240 2 0 {name=l101 lab=vdd}
C {lab_pin.sym} 860 3360 2 0 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 3240 0 0 {name=Mb4bp L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 3360 0 0 {name=Mb4bn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3240 2 0 {name=l103 lab=vdd}
C {lab_pin.sym} 980 3360 2 0 {name=l104 lab=vss}
C {opin.sym} 1040 3300 2 0 {name=p105 lab=phi2e_b}
C {lab_pin.sym} 360 3620 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 360 4080 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 3690 0 0 {name=Mrpc L=0.15 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 3780 0 0 {name=Mrpa L=0.15 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 3780 0 0 {name=Mrpb L=0.15 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 3900 0 0 {name=Mrna L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 3990 0 0 {name=Mrnb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 3900 0 0 {name=Mrnc L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 3690 2 0 {name=l108 lab=vdd}
C {lab_pin.sym} 580 3780 2 0 {name=l109 lab=vdd}
C {lab_pin.sym} 700 3780 2 0 {name=l110 lab=vdd}
C {lab_pin.sym} 580 3900 2 0 {name=l111 lab=vss}
C {lab_pin.sym} 580 3990 2 0 {name=l112 lab=vss}
C {lab_pin.sym} 700 3900 2 0 {name=l113 lab=vss}
C {lab_pin.sym} 540 3690 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 660 3900 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 660 3780 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 540 3990 0 0 {name=l117 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 3780 0 0 {name=Mloadp L=0.35 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 3780 0 0 {name=Mloadn L=0.35 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 3750 2 0 {name=l118 lab=vdd}
C {lab_pin.sym} 840 3810 2 0 {name=l119 lab=vdd}
C {lab_pin.sym} 840 3780 2 0 {name=l120 lab=vdd}
C {lab_pin.sym} 1020 3750 2 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1020 3810 2 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1020 3780 2 0 {name=l123 lab=vdd}
C {capa.sym} 760 3930 0 0 {name=Cw_replica value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 1180 3780 0 0 {name=Mrip L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 3900 0 0 {name=Mrin L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 3780 2 0 {name=l124 lab=vdd}
C {lab_pin.sym} 1200 3900 2 0 {name=l125 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3710 0 0 {name=Mg3pa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3780 0 0 {name=Mg3pb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3900 0 0 {name=Mg3na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 3900 0 0 {name=Mg3nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3710 2 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1460 3780 2 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1460 3900 2 0 {name=l128 lab=vss}
C {lab_pin.sym} 1540 3900 2 0 {name=l129 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1660 3780 0 0 {name=Mb3ap L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 3900 0 0 {name=Mb3an L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 3780 2 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1680 3900 2 0 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1780 3780 0 0 {name=Mb3op L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 3900 0 0 {name=Mb3on L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 3780 2 0 {name=l132 lab=vdd}
C {lab_pin.sym} 1800 3900 2 0 {name=l133 lab=vss}
C {opin.sym} 2400 3840 2 0 {name=p134 lab=cmp}
C {lab_pin.sym} 360 4210 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 360 4550 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1780 4340 0 0 {name=Md3_1p L=1.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 4460 0 0 {name=Md3_1n L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 4340 2 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1800 4460 2 0 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 4340 0 0 {name=Md3_2p L=1.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 4460 0 0 {name=Md3_2n L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 4340 2 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1920 4460 2 0 {name=l140 lab=vss}
C {capa.sym} 1960 4460 0 0 {name=Cw_cmp_late value=2f}
C {iopin.sym} 300 4800 2 0 {name=p141 lab=vdd}
C {iopin.sym} 300 4840 2 0 {name=p142 lab=vss}
T {input buffer, one gate load on clk} 370 362 0 0 0.2 0.2 {}
T {true clock for phi2e} 490 387 0 0 0.2 0.2 {}
T {copy of the phi1 to phi2 delay, L = 1} 610 362 0 0 0.2 0.2 {}
T {stands in for the phi1 gate and driver, L = 1} 1090 362 0 0 0.2 0.2 {}
T {wire load estimate} 1790 220 0 0 0.2 0.2 {}
T {puts phi2 3 ns after clk falls, L = 1} 370 922 0 0 0.2 0.2 {}
T {phi1 gate, kept small} 930 922 0 0 0.2 0.2 {}
T {first buffer stage} 1150 947 0 0 0.2 0.2 {}
T {drives 150 fF in 0.3 ns} 1270 922 0 0 0.2 0.2 {}
T {complement split stage} 1270 1407 0 0 0.2 0.2 {}
T {drives 150 fF in 0.3 ns} 1390 1382 0 0 0.2 0.2 {}
T {long gates set the phi1 to phi2 gap} 1610 1382 0 0 0.2 0.2 {}
T {wire load estimate} 2050 1240 0 0 0.2 0.2 {}
T {phi2 gate, matched to phi2e gate} 470 1962 0 0 0.2 0.2 {}
T {first buffer stage} 690 1987 0 0 0.2 0.2 {}
T {drives 150 fF in 0.3 ns} 810 1962 0 0 0.2 0.2 {}
T {complement split stage} 810 2447 0 0 0.2 0.2 {}
T {drives 150 fF in 0.3 ns} 930 2422 0 0 0.2 0.2 {}
T {long gates set the phi2 to phi1 gap} 1150 2422 0 0 0.2 0.2 {}
T {wire load estimate} 1590 2280 0 0 0.2 0.2 {}
T {phi2e gate, matched to phi2 gate} 470 3002 0 0 0.2 0.2 {}
T {first buffer stage} 690 3027 0 0 0.2 0.2 {}
T {drives 150 fF in 0.3 ns} 810 3002 0 0 0.2 0.2 {}
T {complement split stage} 810 3487 0 0 0.2 0.2 {}
T {drives 150 fF in 0.3 ns} 930 3462 0 0 0.2 0.2 {}
T {replica of the bank top-switch driver, same sizes, track and clear static} 520 3622 0 0 0.2 0.2 {}
T {switch gates with channels at vdd, a little more than in the bank} 800 3900 0 0 0.2 0.2 {}
T {restores polarity} 1150 4092 0 0 0.2 0.2 {}
T {cmp gate} 1410 4092 0 0 0.2 0.2 {}
T {cmp buffer} 1630 4117 0 0 0.2 0.2 {}
T {drives two comparator clocks, 50 fF} 1750 4092 0 0 0.2 0.2 {}
T {holds phi2 1 ns past cmp, L = 1.5} 1750 4562 0 0 0.2 0.2 {}
T {wire load estimate} 1970 4420 0 0 0.2 0.2 {}
