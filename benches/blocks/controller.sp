Controller, pump, detector and filter: V_B rise on a 1 ns lag, decay when aligned, fallback
.include ../../circuits/bias.sp
.include ../../circuits/pfd.sp
.include ../../circuits/charge_pump.sp
.include ../../circuits/bandwidth_control.sp
.include ../../circuits/loop_filter.sp

* supply and controls through a source impedance
Vdd vdd 0 {vdd}
Vhi hir 0 {vdd}
Rhi hir hi 1k
Rlo lo 0 1k
Vfbk fbkr 0 pwl(0 0 4.1u 0 4.101u {vdd})
Rfbk fbkr fallback 1k

* 125 MHz clocks with 50 ps edges through 50 Ohm, fb lags 1 ns until 0.6 us and again from 4.1 us
Vref refr 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
Rref refr ref 50
Vfb fbr 0 pwl(0 0 2.000n 0 2.050n {vdd} 6.000n {vdd} 6.050n 0 10.000n 0 10.050n {vdd} 14.000n {vdd} 14.050n 0 
+ 18.000n 0 18.050n {vdd} 22.000n {vdd} 22.050n 0 26.000n 0 26.050n {vdd} 30.000n {vdd} 30.050n 0 34.000n 0 34.050n {vdd} 38.000n {vdd} 38.050n 0 
+ 42.000n 0 42.050n {vdd} 46.000n {vdd} 46.050n 0 50.000n 0 50.050n {vdd} 54.000n {vdd} 54.050n 0 58.000n 0 58.050n {vdd} 62.000n {vdd} 62.050n 0 
+ 66.000n 0 66.050n {vdd} 70.000n {vdd} 70.050n 0 74.000n 0 74.050n {vdd} 78.000n {vdd} 78.050n 0 82.000n 0 82.050n {vdd} 86.000n {vdd} 86.050n 0 
+ 90.000n 0 90.050n {vdd} 94.000n {vdd} 94.050n 0 98.000n 0 98.050n {vdd} 102.000n {vdd} 102.050n 0 106.000n 0 106.050n {vdd} 110.000n {vdd} 110.050n 0 
+ 114.000n 0 114.050n {vdd} 118.000n {vdd} 118.050n 0 122.000n 0 122.050n {vdd} 126.000n {vdd} 126.050n 0 
+ 130.000n 0 130.050n {vdd} 134.000n {vdd} 134.050n 0 138.000n 0 138.050n {vdd} 142.000n {vdd} 142.050n 0 
+ 146.000n 0 146.050n {vdd} 150.000n {vdd} 150.050n 0 154.000n 0 154.050n {vdd} 158.000n {vdd} 158.050n 0 
+ 162.000n 0 162.050n {vdd} 166.000n {vdd} 166.050n 0 170.000n 0 170.050n {vdd} 174.000n {vdd} 174.050n 0 
+ 178.000n 0 178.050n {vdd} 182.000n {vdd} 182.050n 0 186.000n 0 186.050n {vdd} 190.000n {vdd} 190.050n 0 
+ 194.000n 0 194.050n {vdd} 198.000n {vdd} 198.050n 0 202.000n 0 202.050n {vdd} 206.000n {vdd} 206.050n 0 
+ 210.000n 0 210.050n {vdd} 214.000n {vdd} 214.050n 0 218.000n 0 218.050n {vdd} 222.000n {vdd} 222.050n 0 
+ 226.000n 0 226.050n {vdd} 230.000n {vdd} 230.050n 0 234.000n 0 234.050n {vdd} 238.000n {vdd} 238.050n 0 
+ 242.000n 0 242.050n {vdd} 246.000n {vdd} 246.050n 0 250.000n 0 250.050n {vdd} 254.000n {vdd} 254.050n 0 
+ 258.000n 0 258.050n {vdd} 262.000n {vdd} 262.050n 0 266.000n 0 266.050n {vdd} 270.000n {vdd} 270.050n 0 
+ 274.000n 0 274.050n {vdd} 278.000n {vdd} 278.050n 0 282.000n 0 282.050n {vdd} 286.000n {vdd} 286.050n 0 
+ 290.000n 0 290.050n {vdd} 294.000n {vdd} 294.050n 0 298.000n 0 298.050n {vdd} 302.000n {vdd} 302.050n 0 
+ 306.000n 0 306.050n {vdd} 310.000n {vdd} 310.050n 0 314.000n 0 314.050n {vdd} 318.000n {vdd} 318.050n 0 
+ 322.000n 0 322.050n {vdd} 326.000n {vdd} 326.050n 0 330.000n 0 330.050n {vdd} 334.000n {vdd} 334.050n 0 
+ 338.000n 0 338.050n {vdd} 342.000n {vdd} 342.050n 0 346.000n 0 346.050n {vdd} 350.000n {vdd} 350.050n 0 
+ 354.000n 0 354.050n {vdd} 358.000n {vdd} 358.050n 0 362.000n 0 362.050n {vdd} 366.000n {vdd} 366.050n 0 
+ 370.000n 0 370.050n {vdd} 374.000n {vdd} 374.050n 0 378.000n 0 378.050n {vdd} 382.000n {vdd} 382.050n 0 
+ 386.000n 0 386.050n {vdd} 390.000n {vdd} 390.050n 0 394.000n 0 394.050n {vdd} 398.000n {vdd} 398.050n 0 
+ 402.000n 0 402.050n {vdd} 406.000n {vdd} 406.050n 0 410.000n 0 410.050n {vdd} 414.000n {vdd} 414.050n 0 
+ 418.000n 0 418.050n {vdd} 422.000n {vdd} 422.050n 0 426.000n 0 426.050n {vdd} 430.000n {vdd} 430.050n 0 
+ 434.000n 0 434.050n {vdd} 438.000n {vdd} 438.050n 0 442.000n 0 442.050n {vdd} 446.000n {vdd} 446.050n 0 
+ 450.000n 0 450.050n {vdd} 454.000n {vdd} 454.050n 0 458.000n 0 458.050n {vdd} 462.000n {vdd} 462.050n 0 
+ 466.000n 0 466.050n {vdd} 470.000n {vdd} 470.050n 0 474.000n 0 474.050n {vdd} 478.000n {vdd} 478.050n 0 
+ 482.000n 0 482.050n {vdd} 486.000n {vdd} 486.050n 0 490.000n 0 490.050n {vdd} 494.000n {vdd} 494.050n 0 
+ 498.000n 0 498.050n {vdd} 502.000n {vdd} 502.050n 0 506.000n 0 506.050n {vdd} 510.000n {vdd} 510.050n 0 
+ 514.000n 0 514.050n {vdd} 518.000n {vdd} 518.050n 0 522.000n 0 522.050n {vdd} 526.000n {vdd} 526.050n 0 
+ 530.000n 0 530.050n {vdd} 534.000n {vdd} 534.050n 0 538.000n 0 538.050n {vdd} 542.000n {vdd} 542.050n 0 
+ 546.000n 0 546.050n {vdd} 550.000n {vdd} 550.050n 0 554.000n 0 554.050n {vdd} 558.000n {vdd} 558.050n 0 
+ 562.000n 0 562.050n {vdd} 566.000n {vdd} 566.050n 0 570.000n 0 570.050n {vdd} 574.000n {vdd} 574.050n 0 
+ 578.000n 0 578.050n {vdd} 582.000n {vdd} 582.050n 0 586.000n 0 586.050n {vdd} 590.000n {vdd} 590.050n 0 
+ 594.000n 0 594.050n {vdd} 598.000n {vdd} 598.050n 0 601.000n 0 601.050n {vdd} 605.000n {vdd} 605.050n 0 
+ 609.000n 0 609.050n {vdd} 613.000n {vdd} 613.050n 0 617.000n 0 617.050n {vdd} 621.000n {vdd} 621.050n 0 
+ 625.000n 0 625.050n {vdd} 629.000n {vdd} 629.050n 0 633.000n 0 633.050n {vdd} 637.000n {vdd} 637.050n 0 
+ 641.000n 0 641.050n {vdd} 645.000n {vdd} 645.050n 0 649.000n 0 649.050n {vdd} 653.000n {vdd} 653.050n 0 
+ 657.000n 0 657.050n {vdd} 661.000n {vdd} 661.050n 0 665.000n 0 665.050n {vdd} 669.000n {vdd} 669.050n 0 
+ 673.000n 0 673.050n {vdd} 677.000n {vdd} 677.050n 0 681.000n 0 681.050n {vdd} 685.000n {vdd} 685.050n 0 
+ 689.000n 0 689.050n {vdd} 693.000n {vdd} 693.050n 0 697.000n 0 697.050n {vdd} 701.000n {vdd} 701.050n 0 
+ 705.000n 0 705.050n {vdd} 709.000n {vdd} 709.050n 0 713.000n 0 713.050n {vdd} 717.000n {vdd} 717.050n 0 
+ 721.000n 0 721.050n {vdd} 725.000n {vdd} 725.050n 0 729.000n 0 729.050n {vdd} 733.000n {vdd} 733.050n 0 
+ 737.000n 0 737.050n {vdd} 741.000n {vdd} 741.050n 0 745.000n 0 745.050n {vdd} 749.000n {vdd} 749.050n 0 
+ 753.000n 0 753.050n {vdd} 757.000n {vdd} 757.050n 0 761.000n 0 761.050n {vdd} 765.000n {vdd} 765.050n 0 
+ 769.000n 0 769.050n {vdd} 773.000n {vdd} 773.050n 0 777.000n 0 777.050n {vdd} 781.000n {vdd} 781.050n 0 
+ 785.000n 0 785.050n {vdd} 789.000n {vdd} 789.050n 0 793.000n 0 793.050n {vdd} 797.000n {vdd} 797.050n 0 
+ 801.000n 0 801.050n {vdd} 805.000n {vdd} 805.050n 0 809.000n 0 809.050n {vdd} 813.000n {vdd} 813.050n 0 
+ 817.000n 0 817.050n {vdd} 821.000n {vdd} 821.050n 0 825.000n 0 825.050n {vdd} 829.000n {vdd} 829.050n 0 
+ 833.000n 0 833.050n {vdd} 837.000n {vdd} 837.050n 0 841.000n 0 841.050n {vdd} 845.000n {vdd} 845.050n 0 
+ 849.000n 0 849.050n {vdd} 853.000n {vdd} 853.050n 0 857.000n 0 857.050n {vdd} 861.000n {vdd} 861.050n 0 
+ 865.000n 0 865.050n {vdd} 869.000n {vdd} 869.050n 0 873.000n 0 873.050n {vdd} 877.000n {vdd} 877.050n 0 
+ 881.000n 0 881.050n {vdd} 885.000n {vdd} 885.050n 0 889.000n 0 889.050n {vdd} 893.000n {vdd} 893.050n 0 
+ 897.000n 0 897.050n {vdd} 901.000n {vdd} 901.050n 0 905.000n 0 905.050n {vdd} 909.000n {vdd} 909.050n 0 
+ 913.000n 0 913.050n {vdd} 917.000n {vdd} 917.050n 0 921.000n 0 921.050n {vdd} 925.000n {vdd} 925.050n 0 
+ 929.000n 0 929.050n {vdd} 933.000n {vdd} 933.050n 0 937.000n 0 937.050n {vdd} 941.000n {vdd} 941.050n 0 
+ 945.000n 0 945.050n {vdd} 949.000n {vdd} 949.050n 0 953.000n 0 953.050n {vdd} 957.000n {vdd} 957.050n 0 
+ 961.000n 0 961.050n {vdd} 965.000n {vdd} 965.050n 0 969.000n 0 969.050n {vdd} 973.000n {vdd} 973.050n 0 
+ 977.000n 0 977.050n {vdd} 981.000n {vdd} 981.050n 0 985.000n 0 985.050n {vdd} 989.000n {vdd} 989.050n 0 
+ 993.000n 0 993.050n {vdd} 997.000n {vdd} 997.050n 0 1001.000n 0 1001.050n {vdd} 1005.000n {vdd} 1005.050n 0 
+ 1009.000n 0 1009.050n {vdd} 1013.000n {vdd} 1013.050n 0 1017.000n 0 1017.050n {vdd} 1021.000n {vdd} 1021.050n 0 
+ 1025.000n 0 1025.050n {vdd} 1029.000n {vdd} 1029.050n 0 1033.000n 0 1033.050n {vdd} 1037.000n {vdd} 1037.050n 0 
+ 1041.000n 0 1041.050n {vdd} 1045.000n {vdd} 1045.050n 0 1049.000n 0 1049.050n {vdd} 1053.000n {vdd} 1053.050n 0 
+ 1057.000n 0 1057.050n {vdd} 1061.000n {vdd} 1061.050n 0 1065.000n 0 1065.050n {vdd} 1069.000n {vdd} 1069.050n 0 
+ 1073.000n 0 1073.050n {vdd} 1077.000n {vdd} 1077.050n 0 1081.000n 0 1081.050n {vdd} 1085.000n {vdd} 1085.050n 0 
+ 1089.000n 0 1089.050n {vdd} 1093.000n {vdd} 1093.050n 0 1097.000n 0 1097.050n {vdd} 1101.000n {vdd} 1101.050n 0 
+ 1105.000n 0 1105.050n {vdd} 1109.000n {vdd} 1109.050n 0 1113.000n 0 1113.050n {vdd} 1117.000n {vdd} 1117.050n 0 
+ 1121.000n 0 1121.050n {vdd} 1125.000n {vdd} 1125.050n 0 1129.000n 0 1129.050n {vdd} 1133.000n {vdd} 1133.050n 0 
+ 1137.000n 0 1137.050n {vdd} 1141.000n {vdd} 1141.050n 0 1145.000n 0 1145.050n {vdd} 1149.000n {vdd} 1149.050n 0 
+ 1153.000n 0 1153.050n {vdd} 1157.000n {vdd} 1157.050n 0 1161.000n 0 1161.050n {vdd} 1165.000n {vdd} 1165.050n 0 
+ 1169.000n 0 1169.050n {vdd} 1173.000n {vdd} 1173.050n 0 1177.000n 0 1177.050n {vdd} 1181.000n {vdd} 1181.050n 0 
+ 1185.000n 0 1185.050n {vdd} 1189.000n {vdd} 1189.050n 0 1193.000n 0 1193.050n {vdd} 1197.000n {vdd} 1197.050n 0 
+ 1201.000n 0 1201.050n {vdd} 1205.000n {vdd} 1205.050n 0 1209.000n 0 1209.050n {vdd} 1213.000n {vdd} 1213.050n 0 
+ 1217.000n 0 1217.050n {vdd} 1221.000n {vdd} 1221.050n 0 1225.000n 0 1225.050n {vdd} 1229.000n {vdd} 1229.050n 0 
+ 1233.000n 0 1233.050n {vdd} 1237.000n {vdd} 1237.050n 0 1241.000n 0 1241.050n {vdd} 1245.000n {vdd} 1245.050n 0 
+ 1249.000n 0 1249.050n {vdd} 1253.000n {vdd} 1253.050n 0 1257.000n 0 1257.050n {vdd} 1261.000n {vdd} 1261.050n 0 
+ 1265.000n 0 1265.050n {vdd} 1269.000n {vdd} 1269.050n 0 1273.000n 0 1273.050n {vdd} 1277.000n {vdd} 1277.050n 0 
+ 1281.000n 0 1281.050n {vdd} 1285.000n {vdd} 1285.050n 0 1289.000n 0 1289.050n {vdd} 1293.000n {vdd} 1293.050n 0 
+ 1297.000n 0 1297.050n {vdd} 1301.000n {vdd} 1301.050n 0 1305.000n 0 1305.050n {vdd} 1309.000n {vdd} 1309.050n 0 
+ 1313.000n 0 1313.050n {vdd} 1317.000n {vdd} 1317.050n 0 1321.000n 0 1321.050n {vdd} 1325.000n {vdd} 1325.050n 0 
+ 1329.000n 0 1329.050n {vdd} 1333.000n {vdd} 1333.050n 0 1337.000n 0 1337.050n {vdd} 1341.000n {vdd} 1341.050n 0 
+ 1345.000n 0 1345.050n {vdd} 1349.000n {vdd} 1349.050n 0 1353.000n 0 1353.050n {vdd} 1357.000n {vdd} 1357.050n 0 
+ 1361.000n 0 1361.050n {vdd} 1365.000n {vdd} 1365.050n 0 1369.000n 0 1369.050n {vdd} 1373.000n {vdd} 1373.050n 0 
+ 1377.000n 0 1377.050n {vdd} 1381.000n {vdd} 1381.050n 0 1385.000n 0 1385.050n {vdd} 1389.000n {vdd} 1389.050n 0 
+ 1393.000n 0 1393.050n {vdd} 1397.000n {vdd} 1397.050n 0 1401.000n 0 1401.050n {vdd} 1405.000n {vdd} 1405.050n 0 
+ 1409.000n 0 1409.050n {vdd} 1413.000n {vdd} 1413.050n 0 1417.000n 0 1417.050n {vdd} 1421.000n {vdd} 1421.050n 0 
+ 1425.000n 0 1425.050n {vdd} 1429.000n {vdd} 1429.050n 0 1433.000n 0 1433.050n {vdd} 1437.000n {vdd} 1437.050n 0 
+ 1441.000n 0 1441.050n {vdd} 1445.000n {vdd} 1445.050n 0 1449.000n 0 1449.050n {vdd} 1453.000n {vdd} 1453.050n 0 
+ 1457.000n 0 1457.050n {vdd} 1461.000n {vdd} 1461.050n 0 1465.000n 0 1465.050n {vdd} 1469.000n {vdd} 1469.050n 0 
+ 1473.000n 0 1473.050n {vdd} 1477.000n {vdd} 1477.050n 0 1481.000n 0 1481.050n {vdd} 1485.000n {vdd} 1485.050n 0 
+ 1489.000n 0 1489.050n {vdd} 1493.000n {vdd} 1493.050n 0 1497.000n 0 1497.050n {vdd} 1501.000n {vdd} 1501.050n 0 
+ 1505.000n 0 1505.050n {vdd} 1509.000n {vdd} 1509.050n 0 1513.000n 0 1513.050n {vdd} 1517.000n {vdd} 1517.050n 0 
+ 1521.000n 0 1521.050n {vdd} 1525.000n {vdd} 1525.050n 0 1529.000n 0 1529.050n {vdd} 1533.000n {vdd} 1533.050n 0 
+ 1537.000n 0 1537.050n {vdd} 1541.000n {vdd} 1541.050n 0 1545.000n 0 1545.050n {vdd} 1549.000n {vdd} 1549.050n 0 
+ 1553.000n 0 1553.050n {vdd} 1557.000n {vdd} 1557.050n 0 1561.000n 0 1561.050n {vdd} 1565.000n {vdd} 1565.050n 0 
+ 1569.000n 0 1569.050n {vdd} 1573.000n {vdd} 1573.050n 0 1577.000n 0 1577.050n {vdd} 1581.000n {vdd} 1581.050n 0 
+ 1585.000n 0 1585.050n {vdd} 1589.000n {vdd} 1589.050n 0 1593.000n 0 1593.050n {vdd} 1597.000n {vdd} 1597.050n 0 
+ 1601.000n 0 1601.050n {vdd} 1605.000n {vdd} 1605.050n 0 1609.000n 0 1609.050n {vdd} 1613.000n {vdd} 1613.050n 0 
+ 1617.000n 0 1617.050n {vdd} 1621.000n {vdd} 1621.050n 0 1625.000n 0 1625.050n {vdd} 1629.000n {vdd} 1629.050n 0 
+ 1633.000n 0 1633.050n {vdd} 1637.000n {vdd} 1637.050n 0 1641.000n 0 1641.050n {vdd} 1645.000n {vdd} 1645.050n 0 
+ 1649.000n 0 1649.050n {vdd} 1653.000n {vdd} 1653.050n 0 1657.000n 0 1657.050n {vdd} 1661.000n {vdd} 1661.050n 0 
+ 1665.000n 0 1665.050n {vdd} 1669.000n {vdd} 1669.050n 0 1673.000n 0 1673.050n {vdd} 1677.000n {vdd} 1677.050n 0 
+ 1681.000n 0 1681.050n {vdd} 1685.000n {vdd} 1685.050n 0 1689.000n 0 1689.050n {vdd} 1693.000n {vdd} 1693.050n 0 
+ 1697.000n 0 1697.050n {vdd} 1701.000n {vdd} 1701.050n 0 1705.000n 0 1705.050n {vdd} 1709.000n {vdd} 1709.050n 0 
+ 1713.000n 0 1713.050n {vdd} 1717.000n {vdd} 1717.050n 0 1721.000n 0 1721.050n {vdd} 1725.000n {vdd} 1725.050n 0 
+ 1729.000n 0 1729.050n {vdd} 1733.000n {vdd} 1733.050n 0 1737.000n 0 1737.050n {vdd} 1741.000n {vdd} 1741.050n 0 
+ 1745.000n 0 1745.050n {vdd} 1749.000n {vdd} 1749.050n 0 1753.000n 0 1753.050n {vdd} 1757.000n {vdd} 1757.050n 0 
+ 1761.000n 0 1761.050n {vdd} 1765.000n {vdd} 1765.050n 0 1769.000n 0 1769.050n {vdd} 1773.000n {vdd} 1773.050n 0 
+ 1777.000n 0 1777.050n {vdd} 1781.000n {vdd} 1781.050n 0 1785.000n 0 1785.050n {vdd} 1789.000n {vdd} 1789.050n 0 
+ 1793.000n 0 1793.050n {vdd} 1797.000n {vdd} 1797.050n 0 1801.000n 0 1801.050n {vdd} 1805.000n {vdd} 1805.050n 0 
+ 1809.000n 0 1809.050n {vdd} 1813.000n {vdd} 1813.050n 0 1817.000n 0 1817.050n {vdd} 1821.000n {vdd} 1821.050n 0 
+ 1825.000n 0 1825.050n {vdd} 1829.000n {vdd} 1829.050n 0 1833.000n 0 1833.050n {vdd} 1837.000n {vdd} 1837.050n 0 
+ 1841.000n 0 1841.050n {vdd} 1845.000n {vdd} 1845.050n 0 1849.000n 0 1849.050n {vdd} 1853.000n {vdd} 1853.050n 0 
+ 1857.000n 0 1857.050n {vdd} 1861.000n {vdd} 1861.050n 0 1865.000n 0 1865.050n {vdd} 1869.000n {vdd} 1869.050n 0 
+ 1873.000n 0 1873.050n {vdd} 1877.000n {vdd} 1877.050n 0 1881.000n 0 1881.050n {vdd} 1885.000n {vdd} 1885.050n 0 
+ 1889.000n 0 1889.050n {vdd} 1893.000n {vdd} 1893.050n 0 1897.000n 0 1897.050n {vdd} 1901.000n {vdd} 1901.050n 0 
+ 1905.000n 0 1905.050n {vdd} 1909.000n {vdd} 1909.050n 0 1913.000n 0 1913.050n {vdd} 1917.000n {vdd} 1917.050n 0 
+ 1921.000n 0 1921.050n {vdd} 1925.000n {vdd} 1925.050n 0 1929.000n 0 1929.050n {vdd} 1933.000n {vdd} 1933.050n 0 
+ 1937.000n 0 1937.050n {vdd} 1941.000n {vdd} 1941.050n 0 1945.000n 0 1945.050n {vdd} 1949.000n {vdd} 1949.050n 0 
+ 1953.000n 0 1953.050n {vdd} 1957.000n {vdd} 1957.050n 0 1961.000n 0 1961.050n {vdd} 1965.000n {vdd} 1965.050n 0 
+ 1969.000n 0 1969.050n {vdd} 1973.000n {vdd} 1973.050n 0 1977.000n 0 1977.050n {vdd} 1981.000n {vdd} 1981.050n 0 
+ 1985.000n 0 1985.050n {vdd} 1989.000n {vdd} 1989.050n 0 1993.000n 0 1993.050n {vdd} 1997.000n {vdd} 1997.050n 0 
+ 2001.000n 0 2001.050n {vdd} 2005.000n {vdd} 2005.050n 0 2009.000n 0 2009.050n {vdd} 2013.000n {vdd} 2013.050n 0 
+ 2017.000n 0 2017.050n {vdd} 2021.000n {vdd} 2021.050n 0 2025.000n 0 2025.050n {vdd} 2029.000n {vdd} 2029.050n 0 
+ 2033.000n 0 2033.050n {vdd} 2037.000n {vdd} 2037.050n 0 2041.000n 0 2041.050n {vdd} 2045.000n {vdd} 2045.050n 0 
+ 2049.000n 0 2049.050n {vdd} 2053.000n {vdd} 2053.050n 0 2057.000n 0 2057.050n {vdd} 2061.000n {vdd} 2061.050n 0 
+ 2065.000n 0 2065.050n {vdd} 2069.000n {vdd} 2069.050n 0 2073.000n 0 2073.050n {vdd} 2077.000n {vdd} 2077.050n 0 
+ 2081.000n 0 2081.050n {vdd} 2085.000n {vdd} 2085.050n 0 2089.000n 0 2089.050n {vdd} 2093.000n {vdd} 2093.050n 0 
+ 2097.000n 0 2097.050n {vdd} 2101.000n {vdd} 2101.050n 0 2105.000n 0 2105.050n {vdd} 2109.000n {vdd} 2109.050n 0 
+ 2113.000n 0 2113.050n {vdd} 2117.000n {vdd} 2117.050n 0 2121.000n 0 2121.050n {vdd} 2125.000n {vdd} 2125.050n 0 
+ 2129.000n 0 2129.050n {vdd} 2133.000n {vdd} 2133.050n 0 2137.000n 0 2137.050n {vdd} 2141.000n {vdd} 2141.050n 0 
+ 2145.000n 0 2145.050n {vdd} 2149.000n {vdd} 2149.050n 0 2153.000n 0 2153.050n {vdd} 2157.000n {vdd} 2157.050n 0 
+ 2161.000n 0 2161.050n {vdd} 2165.000n {vdd} 2165.050n 0 2169.000n 0 2169.050n {vdd} 2173.000n {vdd} 2173.050n 0 
+ 2177.000n 0 2177.050n {vdd} 2181.000n {vdd} 2181.050n 0 2185.000n 0 2185.050n {vdd} 2189.000n {vdd} 2189.050n 0 
+ 2193.000n 0 2193.050n {vdd} 2197.000n {vdd} 2197.050n 0 2201.000n 0 2201.050n {vdd} 2205.000n {vdd} 2205.050n 0 
+ 2209.000n 0 2209.050n {vdd} 2213.000n {vdd} 2213.050n 0 2217.000n 0 2217.050n {vdd} 2221.000n {vdd} 2221.050n 0 
+ 2225.000n 0 2225.050n {vdd} 2229.000n {vdd} 2229.050n 0 2233.000n 0 2233.050n {vdd} 2237.000n {vdd} 2237.050n 0 
+ 2241.000n 0 2241.050n {vdd} 2245.000n {vdd} 2245.050n 0 2249.000n 0 2249.050n {vdd} 2253.000n {vdd} 2253.050n 0 
+ 2257.000n 0 2257.050n {vdd} 2261.000n {vdd} 2261.050n 0 2265.000n 0 2265.050n {vdd} 2269.000n {vdd} 2269.050n 0 
+ 2273.000n 0 2273.050n {vdd} 2277.000n {vdd} 2277.050n 0 2281.000n 0 2281.050n {vdd} 2285.000n {vdd} 2285.050n 0 
+ 2289.000n 0 2289.050n {vdd} 2293.000n {vdd} 2293.050n 0 2297.000n 0 2297.050n {vdd} 2301.000n {vdd} 2301.050n 0 
+ 2305.000n 0 2305.050n {vdd} 2309.000n {vdd} 2309.050n 0 2313.000n 0 2313.050n {vdd} 2317.000n {vdd} 2317.050n 0 
+ 2321.000n 0 2321.050n {vdd} 2325.000n {vdd} 2325.050n 0 2329.000n 0 2329.050n {vdd} 2333.000n {vdd} 2333.050n 0 
+ 2337.000n 0 2337.050n {vdd} 2341.000n {vdd} 2341.050n 0 2345.000n 0 2345.050n {vdd} 2349.000n {vdd} 2349.050n 0 
+ 2353.000n 0 2353.050n {vdd} 2357.000n {vdd} 2357.050n 0 2361.000n 0 2361.050n {vdd} 2365.000n {vdd} 2365.050n 0 
+ 2369.000n 0 2369.050n {vdd} 2373.000n {vdd} 2373.050n 0 2377.000n 0 2377.050n {vdd} 2381.000n {vdd} 2381.050n 0 
+ 2385.000n 0 2385.050n {vdd} 2389.000n {vdd} 2389.050n 0 2393.000n 0 2393.050n {vdd} 2397.000n {vdd} 2397.050n 0 
+ 2401.000n 0 2401.050n {vdd} 2405.000n {vdd} 2405.050n 0 2409.000n 0 2409.050n {vdd} 2413.000n {vdd} 2413.050n 0 
+ 2417.000n 0 2417.050n {vdd} 2421.000n {vdd} 2421.050n 0 2425.000n 0 2425.050n {vdd} 2429.000n {vdd} 2429.050n 0 
+ 2433.000n 0 2433.050n {vdd} 2437.000n {vdd} 2437.050n 0 2441.000n 0 2441.050n {vdd} 2445.000n {vdd} 2445.050n 0 
+ 2449.000n 0 2449.050n {vdd} 2453.000n {vdd} 2453.050n 0 2457.000n 0 2457.050n {vdd} 2461.000n {vdd} 2461.050n 0 
+ 2465.000n 0 2465.050n {vdd} 2469.000n {vdd} 2469.050n 0 2473.000n 0 2473.050n {vdd} 2477.000n {vdd} 2477.050n 0 
+ 2481.000n 0 2481.050n {vdd} 2485.000n {vdd} 2485.050n 0 2489.000n 0 2489.050n {vdd} 2493.000n {vdd} 2493.050n 0 
+ 2497.000n 0 2497.050n {vdd} 2501.000n {vdd} 2501.050n 0 2505.000n 0 2505.050n {vdd} 2509.000n {vdd} 2509.050n 0 
+ 2513.000n 0 2513.050n {vdd} 2517.000n {vdd} 2517.050n 0 2521.000n 0 2521.050n {vdd} 2525.000n {vdd} 2525.050n 0 
+ 2529.000n 0 2529.050n {vdd} 2533.000n {vdd} 2533.050n 0 2537.000n 0 2537.050n {vdd} 2541.000n {vdd} 2541.050n 0 
+ 2545.000n 0 2545.050n {vdd} 2549.000n {vdd} 2549.050n 0 2553.000n 0 2553.050n {vdd} 2557.000n {vdd} 2557.050n 0 
+ 2561.000n 0 2561.050n {vdd} 2565.000n {vdd} 2565.050n 0 2569.000n 0 2569.050n {vdd} 2573.000n {vdd} 2573.050n 0 
+ 2577.000n 0 2577.050n {vdd} 2581.000n {vdd} 2581.050n 0 2585.000n 0 2585.050n {vdd} 2589.000n {vdd} 2589.050n 0 
+ 2593.000n 0 2593.050n {vdd} 2597.000n {vdd} 2597.050n 0 2601.000n 0 2601.050n {vdd} 2605.000n {vdd} 2605.050n 0 
+ 2609.000n 0 2609.050n {vdd} 2613.000n {vdd} 2613.050n 0 2617.000n 0 2617.050n {vdd} 2621.000n {vdd} 2621.050n 0 
+ 2625.000n 0 2625.050n {vdd} 2629.000n {vdd} 2629.050n 0 2633.000n 0 2633.050n {vdd} 2637.000n {vdd} 2637.050n 0 
+ 2641.000n 0 2641.050n {vdd} 2645.000n {vdd} 2645.050n 0 2649.000n 0 2649.050n {vdd} 2653.000n {vdd} 2653.050n 0 
+ 2657.000n 0 2657.050n {vdd} 2661.000n {vdd} 2661.050n 0 2665.000n 0 2665.050n {vdd} 2669.000n {vdd} 2669.050n 0 
+ 2673.000n 0 2673.050n {vdd} 2677.000n {vdd} 2677.050n 0 2681.000n 0 2681.050n {vdd} 2685.000n {vdd} 2685.050n 0 
+ 2689.000n 0 2689.050n {vdd} 2693.000n {vdd} 2693.050n 0 2697.000n 0 2697.050n {vdd} 2701.000n {vdd} 2701.050n 0 
+ 2705.000n 0 2705.050n {vdd} 2709.000n {vdd} 2709.050n 0 2713.000n 0 2713.050n {vdd} 2717.000n {vdd} 2717.050n 0 
+ 2721.000n 0 2721.050n {vdd} 2725.000n {vdd} 2725.050n 0 2729.000n 0 2729.050n {vdd} 2733.000n {vdd} 2733.050n 0 
+ 2737.000n 0 2737.050n {vdd} 2741.000n {vdd} 2741.050n 0 2745.000n 0 2745.050n {vdd} 2749.000n {vdd} 2749.050n 0 
+ 2753.000n 0 2753.050n {vdd} 2757.000n {vdd} 2757.050n 0 2761.000n 0 2761.050n {vdd} 2765.000n {vdd} 2765.050n 0 
+ 2769.000n 0 2769.050n {vdd} 2773.000n {vdd} 2773.050n 0 2777.000n 0 2777.050n {vdd} 2781.000n {vdd} 2781.050n 0 
+ 2785.000n 0 2785.050n {vdd} 2789.000n {vdd} 2789.050n 0 2793.000n 0 2793.050n {vdd} 2797.000n {vdd} 2797.050n 0 
+ 2801.000n 0 2801.050n {vdd} 2805.000n {vdd} 2805.050n 0 2809.000n 0 2809.050n {vdd} 2813.000n {vdd} 2813.050n 0 
+ 2817.000n 0 2817.050n {vdd} 2821.000n {vdd} 2821.050n 0 2825.000n 0 2825.050n {vdd} 2829.000n {vdd} 2829.050n 0 
+ 2833.000n 0 2833.050n {vdd} 2837.000n {vdd} 2837.050n 0 2841.000n 0 2841.050n {vdd} 2845.000n {vdd} 2845.050n 0 
+ 2849.000n 0 2849.050n {vdd} 2853.000n {vdd} 2853.050n 0 2857.000n 0 2857.050n {vdd} 2861.000n {vdd} 2861.050n 0 
+ 2865.000n 0 2865.050n {vdd} 2869.000n {vdd} 2869.050n 0 2873.000n 0 2873.050n {vdd} 2877.000n {vdd} 2877.050n 0 
+ 2881.000n 0 2881.050n {vdd} 2885.000n {vdd} 2885.050n 0 2889.000n 0 2889.050n {vdd} 2893.000n {vdd} 2893.050n 0 
+ 2897.000n 0 2897.050n {vdd} 2901.000n {vdd} 2901.050n 0 2905.000n 0 2905.050n {vdd} 2909.000n {vdd} 2909.050n 0 
+ 2913.000n 0 2913.050n {vdd} 2917.000n {vdd} 2917.050n 0 2921.000n 0 2921.050n {vdd} 2925.000n {vdd} 2925.050n 0 
+ 2929.000n 0 2929.050n {vdd} 2933.000n {vdd} 2933.050n 0 2937.000n 0 2937.050n {vdd} 2941.000n {vdd} 2941.050n 0 
+ 2945.000n 0 2945.050n {vdd} 2949.000n {vdd} 2949.050n 0 2953.000n 0 2953.050n {vdd} 2957.000n {vdd} 2957.050n 0 
+ 2961.000n 0 2961.050n {vdd} 2965.000n {vdd} 2965.050n 0 2969.000n 0 2969.050n {vdd} 2973.000n {vdd} 2973.050n 0 
+ 2977.000n 0 2977.050n {vdd} 2981.000n {vdd} 2981.050n 0 2985.000n 0 2985.050n {vdd} 2989.000n {vdd} 2989.050n 0 
+ 2993.000n 0 2993.050n {vdd} 2997.000n {vdd} 2997.050n 0 3001.000n 0 3001.050n {vdd} 3005.000n {vdd} 3005.050n 0 
+ 3009.000n 0 3009.050n {vdd} 3013.000n {vdd} 3013.050n 0 3017.000n 0 3017.050n {vdd} 3021.000n {vdd} 3021.050n 0 
+ 3025.000n 0 3025.050n {vdd} 3029.000n {vdd} 3029.050n 0 3033.000n 0 3033.050n {vdd} 3037.000n {vdd} 3037.050n 0 
+ 3041.000n 0 3041.050n {vdd} 3045.000n {vdd} 3045.050n 0 3049.000n 0 3049.050n {vdd} 3053.000n {vdd} 3053.050n 0 
+ 3057.000n 0 3057.050n {vdd} 3061.000n {vdd} 3061.050n 0 3065.000n 0 3065.050n {vdd} 3069.000n {vdd} 3069.050n 0 
+ 3073.000n 0 3073.050n {vdd} 3077.000n {vdd} 3077.050n 0 3081.000n 0 3081.050n {vdd} 3085.000n {vdd} 3085.050n 0 
+ 3089.000n 0 3089.050n {vdd} 3093.000n {vdd} 3093.050n 0 3097.000n 0 3097.050n {vdd} 3101.000n {vdd} 3101.050n 0 
+ 3105.000n 0 3105.050n {vdd} 3109.000n {vdd} 3109.050n 0 3113.000n 0 3113.050n {vdd} 3117.000n {vdd} 3117.050n 0 
+ 3121.000n 0 3121.050n {vdd} 3125.000n {vdd} 3125.050n 0 3129.000n 0 3129.050n {vdd} 3133.000n {vdd} 3133.050n 0 
+ 3137.000n 0 3137.050n {vdd} 3141.000n {vdd} 3141.050n 0 3145.000n 0 3145.050n {vdd} 3149.000n {vdd} 3149.050n 0 
+ 3153.000n 0 3153.050n {vdd} 3157.000n {vdd} 3157.050n 0 3161.000n 0 3161.050n {vdd} 3165.000n {vdd} 3165.050n 0 
+ 3169.000n 0 3169.050n {vdd} 3173.000n {vdd} 3173.050n 0 3177.000n 0 3177.050n {vdd} 3181.000n {vdd} 3181.050n 0 
+ 3185.000n 0 3185.050n {vdd} 3189.000n {vdd} 3189.050n 0 3193.000n 0 3193.050n {vdd} 3197.000n {vdd} 3197.050n 0 
+ 3201.000n 0 3201.050n {vdd} 3205.000n {vdd} 3205.050n 0 3209.000n 0 3209.050n {vdd} 3213.000n {vdd} 3213.050n 0 
+ 3217.000n 0 3217.050n {vdd} 3221.000n {vdd} 3221.050n 0 3225.000n 0 3225.050n {vdd} 3229.000n {vdd} 3229.050n 0 
+ 3233.000n 0 3233.050n {vdd} 3237.000n {vdd} 3237.050n 0 3241.000n 0 3241.050n {vdd} 3245.000n {vdd} 3245.050n 0 
+ 3249.000n 0 3249.050n {vdd} 3253.000n {vdd} 3253.050n 0 3257.000n 0 3257.050n {vdd} 3261.000n {vdd} 3261.050n 0 
+ 3265.000n 0 3265.050n {vdd} 3269.000n {vdd} 3269.050n 0 3273.000n 0 3273.050n {vdd} 3277.000n {vdd} 3277.050n 0 
+ 3281.000n 0 3281.050n {vdd} 3285.000n {vdd} 3285.050n 0 3289.000n 0 3289.050n {vdd} 3293.000n {vdd} 3293.050n 0 
+ 3297.000n 0 3297.050n {vdd} 3301.000n {vdd} 3301.050n 0 3305.000n 0 3305.050n {vdd} 3309.000n {vdd} 3309.050n 0 
+ 3313.000n 0 3313.050n {vdd} 3317.000n {vdd} 3317.050n 0 3321.000n 0 3321.050n {vdd} 3325.000n {vdd} 3325.050n 0 
+ 3329.000n 0 3329.050n {vdd} 3333.000n {vdd} 3333.050n 0 3337.000n 0 3337.050n {vdd} 3341.000n {vdd} 3341.050n 0 
+ 3345.000n 0 3345.050n {vdd} 3349.000n {vdd} 3349.050n 0 3353.000n 0 3353.050n {vdd} 3357.000n {vdd} 3357.050n 0 
+ 3361.000n 0 3361.050n {vdd} 3365.000n {vdd} 3365.050n 0 3369.000n 0 3369.050n {vdd} 3373.000n {vdd} 3373.050n 0 
+ 3377.000n 0 3377.050n {vdd} 3381.000n {vdd} 3381.050n 0 3385.000n 0 3385.050n {vdd} 3389.000n {vdd} 3389.050n 0 
+ 3393.000n 0 3393.050n {vdd} 3397.000n {vdd} 3397.050n 0 3401.000n 0 3401.050n {vdd} 3405.000n {vdd} 3405.050n 0 
+ 3409.000n 0 3409.050n {vdd} 3413.000n {vdd} 3413.050n 0 3417.000n 0 3417.050n {vdd} 3421.000n {vdd} 3421.050n 0 
+ 3425.000n 0 3425.050n {vdd} 3429.000n {vdd} 3429.050n 0 3433.000n 0 3433.050n {vdd} 3437.000n {vdd} 3437.050n 0 
+ 3441.000n 0 3441.050n {vdd} 3445.000n {vdd} 3445.050n 0 3449.000n 0 3449.050n {vdd} 3453.000n {vdd} 3453.050n 0 
+ 3457.000n 0 3457.050n {vdd} 3461.000n {vdd} 3461.050n 0 3465.000n 0 3465.050n {vdd} 3469.000n {vdd} 3469.050n 0 
+ 3473.000n 0 3473.050n {vdd} 3477.000n {vdd} 3477.050n 0 3481.000n 0 3481.050n {vdd} 3485.000n {vdd} 3485.050n 0 
+ 3489.000n 0 3489.050n {vdd} 3493.000n {vdd} 3493.050n 0 3497.000n 0 3497.050n {vdd} 3501.000n {vdd} 3501.050n 0 
+ 3505.000n 0 3505.050n {vdd} 3509.000n {vdd} 3509.050n 0 3513.000n 0 3513.050n {vdd} 3517.000n {vdd} 3517.050n 0 
+ 3521.000n 0 3521.050n {vdd} 3525.000n {vdd} 3525.050n 0 3529.000n 0 3529.050n {vdd} 3533.000n {vdd} 3533.050n 0 
+ 3537.000n 0 3537.050n {vdd} 3541.000n {vdd} 3541.050n 0 3545.000n 0 3545.050n {vdd} 3549.000n {vdd} 3549.050n 0 
+ 3553.000n 0 3553.050n {vdd} 3557.000n {vdd} 3557.050n 0 3561.000n 0 3561.050n {vdd} 3565.000n {vdd} 3565.050n 0 
+ 3569.000n 0 3569.050n {vdd} 3573.000n {vdd} 3573.050n 0 3577.000n 0 3577.050n {vdd} 3581.000n {vdd} 3581.050n 0 
+ 3585.000n 0 3585.050n {vdd} 3589.000n {vdd} 3589.050n 0 3593.000n 0 3593.050n {vdd} 3597.000n {vdd} 3597.050n 0 
+ 3601.000n 0 3601.050n {vdd} 3605.000n {vdd} 3605.050n 0 3609.000n 0 3609.050n {vdd} 3613.000n {vdd} 3613.050n 0 
+ 3617.000n 0 3617.050n {vdd} 3621.000n {vdd} 3621.050n 0 3625.000n 0 3625.050n {vdd} 3629.000n {vdd} 3629.050n 0 
+ 3633.000n 0 3633.050n {vdd} 3637.000n {vdd} 3637.050n 0 3641.000n 0 3641.050n {vdd} 3645.000n {vdd} 3645.050n 0 
+ 3649.000n 0 3649.050n {vdd} 3653.000n {vdd} 3653.050n 0 3657.000n 0 3657.050n {vdd} 3661.000n {vdd} 3661.050n 0 
+ 3665.000n 0 3665.050n {vdd} 3669.000n {vdd} 3669.050n 0 3673.000n 0 3673.050n {vdd} 3677.000n {vdd} 3677.050n 0 
+ 3681.000n 0 3681.050n {vdd} 3685.000n {vdd} 3685.050n 0 3689.000n 0 3689.050n {vdd} 3693.000n {vdd} 3693.050n 0 
+ 3697.000n 0 3697.050n {vdd} 3701.000n {vdd} 3701.050n 0 3705.000n 0 3705.050n {vdd} 3709.000n {vdd} 3709.050n 0 
+ 3713.000n 0 3713.050n {vdd} 3717.000n {vdd} 3717.050n 0 3721.000n 0 3721.050n {vdd} 3725.000n {vdd} 3725.050n 0 
+ 3729.000n 0 3729.050n {vdd} 3733.000n {vdd} 3733.050n 0 3737.000n 0 3737.050n {vdd} 3741.000n {vdd} 3741.050n 0 
+ 3745.000n 0 3745.050n {vdd} 3749.000n {vdd} 3749.050n 0 3753.000n 0 3753.050n {vdd} 3757.000n {vdd} 3757.050n 0 
+ 3761.000n 0 3761.050n {vdd} 3765.000n {vdd} 3765.050n 0 3769.000n 0 3769.050n {vdd} 3773.000n {vdd} 3773.050n 0 
+ 3777.000n 0 3777.050n {vdd} 3781.000n {vdd} 3781.050n 0 3785.000n 0 3785.050n {vdd} 3789.000n {vdd} 3789.050n 0 
+ 3793.000n 0 3793.050n {vdd} 3797.000n {vdd} 3797.050n 0 3801.000n 0 3801.050n {vdd} 3805.000n {vdd} 3805.050n 0 
+ 3809.000n 0 3809.050n {vdd} 3813.000n {vdd} 3813.050n 0 3817.000n 0 3817.050n {vdd} 3821.000n {vdd} 3821.050n 0 
+ 3825.000n 0 3825.050n {vdd} 3829.000n {vdd} 3829.050n 0 3833.000n 0 3833.050n {vdd} 3837.000n {vdd} 3837.050n 0 
+ 3841.000n 0 3841.050n {vdd} 3845.000n {vdd} 3845.050n 0 3849.000n 0 3849.050n {vdd} 3853.000n {vdd} 3853.050n 0 
+ 3857.000n 0 3857.050n {vdd} 3861.000n {vdd} 3861.050n 0 3865.000n 0 3865.050n {vdd} 3869.000n {vdd} 3869.050n 0 
+ 3873.000n 0 3873.050n {vdd} 3877.000n {vdd} 3877.050n 0 3881.000n 0 3881.050n {vdd} 3885.000n {vdd} 3885.050n 0 
+ 3889.000n 0 3889.050n {vdd} 3893.000n {vdd} 3893.050n 0 3897.000n 0 3897.050n {vdd} 3901.000n {vdd} 3901.050n 0 
+ 3905.000n 0 3905.050n {vdd} 3909.000n {vdd} 3909.050n 0 3913.000n 0 3913.050n {vdd} 3917.000n {vdd} 3917.050n 0 
+ 3921.000n 0 3921.050n {vdd} 3925.000n {vdd} 3925.050n 0 3929.000n 0 3929.050n {vdd} 3933.000n {vdd} 3933.050n 0 
+ 3937.000n 0 3937.050n {vdd} 3941.000n {vdd} 3941.050n 0 3945.000n 0 3945.050n {vdd} 3949.000n {vdd} 3949.050n 0 
+ 3953.000n 0 3953.050n {vdd} 3957.000n {vdd} 3957.050n 0 3961.000n 0 3961.050n {vdd} 3965.000n {vdd} 3965.050n 0 
+ 3969.000n 0 3969.050n {vdd} 3973.000n {vdd} 3973.050n 0 3977.000n 0 3977.050n {vdd} 3981.000n {vdd} 3981.050n 0 
+ 3985.000n 0 3985.050n {vdd} 3989.000n {vdd} 3989.050n 0 3993.000n 0 3993.050n {vdd} 3997.000n {vdd} 3997.050n 0 
+ 4001.000n 0 4001.050n {vdd} 4005.000n {vdd} 4005.050n 0 4009.000n 0 4009.050n {vdd} 4013.000n {vdd} 4013.050n 0 
+ 4017.000n 0 4017.050n {vdd} 4021.000n {vdd} 4021.050n 0 4025.000n 0 4025.050n {vdd} 4029.000n {vdd} 4029.050n 0 
+ 4033.000n 0 4033.050n {vdd} 4037.000n {vdd} 4037.050n 0 4041.000n 0 4041.050n {vdd} 4045.000n {vdd} 4045.050n 0 
+ 4049.000n 0 4049.050n {vdd} 4053.000n {vdd} 4053.050n 0 4057.000n 0 4057.050n {vdd} 4061.000n {vdd} 4061.050n 0 
+ 4065.000n 0 4065.050n {vdd} 4069.000n {vdd} 4069.050n 0 4073.000n 0 4073.050n {vdd} 4077.000n {vdd} 4077.050n 0 
+ 4081.000n 0 4081.050n {vdd} 4085.000n {vdd} 4085.050n 0 4089.000n 0 4089.050n {vdd} 4093.000n {vdd} 4093.050n 0 
+ 4097.000n 0 4097.050n {vdd} 4101.000n {vdd} 4101.050n 0 4106.000n 0 4106.050n {vdd} 4110.000n {vdd} 4110.050n 0 
+ 4114.000n 0 4114.050n {vdd} 4118.000n {vdd} 4118.050n 0 4122.000n 0 4122.050n {vdd} 4126.000n {vdd} 4126.050n 0 
+ 4130.000n 0 4130.050n {vdd} 4134.000n {vdd} 4134.050n 0 4138.000n 0 4138.050n {vdd} 4142.000n {vdd} 4142.050n 0 
+ 4146.000n 0 4146.050n {vdd} 4150.000n {vdd} 4150.050n 0 4154.000n 0 4154.050n {vdd} 4158.000n {vdd} 4158.050n 0 
+ 4162.000n 0 4162.050n {vdd} 4166.000n {vdd} 4166.050n 0 4170.000n 0 4170.050n {vdd} 4174.000n {vdd} 4174.050n 0 
+ 4178.000n 0 4178.050n {vdd} 4182.000n {vdd} 4182.050n 0 4186.000n 0 4186.050n {vdd} 4190.000n {vdd} 4190.050n 0 
+ 4194.000n 0 4194.050n {vdd} 4198.000n {vdd} 4198.050n 0 4202.000n 0 4202.050n {vdd} 4206.000n {vdd} 4206.050n 0 
+ 4210.000n 0 4210.050n {vdd} 4214.000n {vdd} 4214.050n 0 4218.000n 0 4218.050n {vdd} 4222.000n {vdd} 4222.050n 0 
+ 4226.000n 0 4226.050n {vdd} 4230.000n {vdd} 4230.050n 0 4234.000n 0 4234.050n {vdd} 4238.000n {vdd} 4238.050n 0 
+ 4242.000n 0 4242.050n {vdd} 4246.000n {vdd} 4246.050n 0 4250.000n 0 4250.050n {vdd} 4254.000n {vdd} 4254.050n 0 
+ 4258.000n 0 4258.050n {vdd} 4262.000n {vdd} 4262.050n 0 4266.000n 0 4266.050n {vdd} 4270.000n {vdd} 4270.050n 0 
+ 4274.000n 0 4274.050n {vdd} 4278.000n {vdd} 4278.050n 0 4282.000n 0 4282.050n {vdd} 4286.000n {vdd} 4286.050n 0 
+ 4290.000n 0 4290.050n {vdd} 4294.000n {vdd} 4294.050n 0 4298.000n 0 4298.050n {vdd} 4302.000n {vdd} 4302.050n 0 
+ 4306.000n 0 4306.050n {vdd} 4310.000n {vdd} 4310.050n 0 4314.000n 0 4314.050n {vdd} 4318.000n {vdd} 4318.050n 0 
+ 4322.000n 0 4322.050n {vdd} 4326.000n {vdd} 4326.050n 0 4330.000n 0 4330.050n {vdd} 4334.000n {vdd} 4334.050n 0 
+ 4338.000n 0 4338.050n {vdd} 4342.000n {vdd} 4342.050n 0 4346.000n 0 4346.050n {vdd} 4350.000n {vdd} 4350.050n 0 
+ 4354.000n 0 4354.050n {vdd} 4358.000n {vdd} 4358.050n 0 4362.000n 0 4362.050n {vdd} 4366.000n {vdd} 4366.050n 0 
+ 4370.000n 0 4370.050n {vdd} 4374.000n {vdd} 4374.050n 0 4378.000n 0 4378.050n {vdd} 4382.000n {vdd} 4382.050n 0 
+ 4386.000n 0 4386.050n {vdd} 4390.000n {vdd} 4390.050n 0 4394.000n 0 4394.050n {vdd} 4398.000n {vdd} 4398.050n 0 
+ 4402.000n 0 4402.050n {vdd} 4406.000n {vdd} 4406.050n 0 4410.000n 0 4410.050n {vdd} 4414.000n {vdd} 4414.050n 0 
+ 4418.000n 0 4418.050n {vdd} 4422.000n {vdd} 4422.050n 0 4426.000n 0 4426.050n {vdd} 4430.000n {vdd} 4430.050n 0 
+ 4434.000n 0 4434.050n {vdd} 4438.000n {vdd} 4438.050n 0 4442.000n 0 4442.050n {vdd} 4446.000n {vdd} 4446.050n 0 
+ 4450.000n 0 4450.050n {vdd} 4454.000n {vdd} 4454.050n 0 4458.000n 0 4458.050n {vdd} 4462.000n {vdd} 4462.050n 0 
+ 4466.000n 0 4466.050n {vdd} 4470.000n {vdd} 4470.050n 0 4474.000n 0 4474.050n {vdd} 4478.000n {vdd} 4478.050n 0 
+ 4482.000n 0 4482.050n {vdd} 4486.000n {vdd} 4486.050n 0 4490.000n 0 4490.050n {vdd} 4494.000n {vdd} 4494.050n 0 
+ 4498.000n 0 4498.050n {vdd} 4502.000n {vdd} 4502.050n 0 4506.000n 0 4506.050n {vdd} 4510.000n {vdd} 4510.050n 0 
+ 4514.000n 0 4514.050n {vdd} 4518.000n {vdd} 4518.050n 0 4522.000n 0 4522.050n {vdd} 4526.000n {vdd} 4526.050n 0 
+ 4530.000n 0 4530.050n {vdd} 4534.000n {vdd} 4534.050n 0 4538.000n 0 4538.050n {vdd} 4542.000n {vdd} 4542.050n 0 
+ 4546.000n 0 4546.050n {vdd} 4550.000n {vdd} 4550.050n 0 4554.000n 0 4554.050n {vdd} 4558.000n {vdd} 4558.050n 0 
+ 4562.000n 0 4562.050n {vdd} 4566.000n {vdd} 4566.050n 0 4570.000n 0 4570.050n {vdd} 4574.000n {vdd} 4574.050n 0 
+ 4578.000n 0 4578.050n {vdd} 4582.000n {vdd} 4582.050n 0 4586.000n 0 4586.050n {vdd} 4590.000n {vdd} 4590.050n 0 
+ 4594.000n 0 4594.050n {vdd} 4598.000n {vdd} 4598.050n 0 )
Rfb fbr fb 50

* the loop's analog core, closed on ctrl through the filter
Xbias hi ivco idiv ibuf ipump vmid vfloor vdd 0 bias
XNV ivco ivco 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XND idiv idiv 0 0 sg13_lv_nmos w=5u l=0.5u
XNB ibuf ibuf 0 0 sg13_lv_nmos w=5u l=0.5u
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vb ipump lo vmid ctrl vdd 0 charge_pump
Xbwc up dn fallback vfloor vb wide vdd 0 bandwidth_control
Xfilt ctrl wide vdd 0 loop_filter

* VCO gate load on ctrl
XCV ctrl 0 cap_cmim w=10u l=10u

.ic v(ctrl)=0.45 v(xfilt.top)=0.45 v(xfilt.mid)=0.45 v(xpfd.yup)=1.1 v(xpfd.ydn)=1.1

.control
set num_threads=1
tran 20p 4.6u
meas tran vfl avg v(vfloor) from=0.5u to=0.6u
meas tran vcl avg v(vb) from=0.4u to=0.6u
meas tran vclpk max v(vb) from=0.3u to=0.6u
meas tran vbmid find v(vb) at=0.6u
let vtarget = vfl + 0.9*(vcl - vfl)
meas tran tclamp when v(vb)=vtarget rise=1
meas tran twide when v(wide)=0.6 rise=1
meas tran tstop when v(xbwc.clamped)=0.6 rise=1
let tst = tstop*1e9
echo "bwc_clamp_reached_ns = $&tst"
let tcl = tclamp*1e9
let twd = twide*1e9
echo "bwc_vfloor = $&vfl"
echo "bwc_vclamp = $&vcl"
echo "bwc_vclamp_peak = $&vclpk"
echo "bwc_clamp90_ns = $&tcl"
echo "bwc_wide_rise_ns = $&twd"
meas tran vwr find v(vb) when v(wide)=0.6 rise=1
echo "bwc_vb_at_wide_rise = $&vwr"
meas tran vd1 find v(vb) at=0.8u
meas tran vd2 find v(vb) at=2.8u
let tau = 2e-6/ln((vd1-vfl)/(vd2-vfl))*1e6
echo "bwc_decay_tau_us = $&tau"
meas tran twf when v(wide)=0.6 fall=1
let twfall = (twf - 0.6e-6)*1e6
echo "bwc_wide_fall_us = $&twfall"
meas tran vwf find v(vb) when v(wide)=0.6 fall=1
echo "bwc_vb_at_wide_fall = $&vwf"
meas tran vbend find v(vb) at=4.09u
echo "bwc_vb_before_fallback = $&vbend"
meas tran vfb1 avg v(vb) from=4.3u to=4.6u
meas tran vfb2 max v(vb) from=4.3u to=4.6u
meas tran vfl2 avg v(vfloor) from=4.3u to=4.6u
let dfb = (vfb1 - vfl2)*1e3
let dfbpk = (vfb2 - vfl2)*1e3
echo "bwc_fallback_offset_mv = $&dfb"
echo "bwc_fallback_peak_mv = $&dfbpk"
meas tran wfb max v(wide) from=4.3u to=4.6u
echo "bwc_fallback_wide = $&wfb"
meas tran c1 find v(ctrl) at=0.6u
echo "bwc_ctrl_at_lag_end = $&c1"

* CPU of this ngspice process, read from /proc by a child, since ngspice keeps no CPU
* figure in a vector. The line avoids %, [ and > because ngspice rewrites them here.
shell python3 -c "import os, operator; stat = lambda pid: open('/proc/' + str(pid) + '/stat').read().split(); parent = operator.itemgetter(3)(stat(os.getppid())); ticks = sum(map(int, operator.itemgetter(13, 14, 15, 16)(stat(parent)))); print('cpu_minutes', chr(61), round(ticks / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc
.end
