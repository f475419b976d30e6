Deskew line code sweep and single-code steps
* ==============================================================================
* deskew.sp  Deskew line delay, duty and glitches over the code
* ==============================================================================

* supply and clock
vdd      vdd     0       {vdd}
vclock   clock   0       pulse(0 {vdd} 0.5n 40p 40p 0.46n 1n)
rclock   clock   in      100
vload    vdd_load 0      {vdd}

* device under test and its load
xline  in code6 code5 code4 code3 code2 code1 code0 out vdd 0 deskew_line
cload  out 0 30f
xloadn load out 0       0       sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xloadp load out vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ------------------------------------------------------------------------------
* Code schedule
* ------------------------------------------------------------------------------

* Codes 0 to 127 from 0 ns, each held for 7.2 ns plus 14.5 ps per code, which
* covers the line's delay at the slow corner, 1 ns for the select lines to
* settle and three clock periods. Then
* 63 and 64 swap at eight phases of the clock, each step once upwards and
* once downwards, 7 ns apart, and 31 and 32 after them.

vcode6 source6 0 pwl(
+ 0n 0  490.03n 0  490.07n {vdd}  1039.46n {vdd}  1039.5n 0  1047.48n 0  1047.52n {vdd}  1055.48n {vdd}
+ 1055.52n 0  1063.605n 0  1063.645n {vdd}  1071.605n {vdd}  1071.645n 0  1079.73n 0  1079.77n {vdd}  1087.73n {vdd}
+ 1087.77n 0  1095.855n 0  1095.895n {vdd}  1103.855n {vdd}  1103.895n 0  1111.98n 0  1112.02n {vdd}  1119.98n {vdd}
+ 1120.02n 0  1128.105n 0  1128.145n {vdd}  1137.105n {vdd}  1137.145n 0  1146.23n 0  1146.27n {vdd}  1155.23n {vdd}
+ 1155.27n 0  1164.355n 0  1164.395n {vdd}  1173.355n {vdd}  1173.395n 0
+ )
rcode6 source6 code6 100

vcode5 source5 0 pwl(
+ 0n 0  237.59n 0  237.63n {vdd}  490.03n {vdd}  490.07n 0  757.32n 0  757.36n {vdd}  1047.48n {vdd}
+ 1047.52n 0  1055.48n 0  1055.52n {vdd}  1063.605n {vdd}  1063.645n 0  1071.605n 0  1071.645n {vdd}  1079.73n {vdd}
+ 1079.77n 0  1087.73n 0  1087.77n {vdd}  1095.855n {vdd}  1095.895n 0  1103.855n 0  1103.895n {vdd}  1111.98n {vdd}
+ 1112.02n 0  1119.98n 0  1120.02n {vdd}  1128.105n {vdd}  1128.145n 0  1137.105n 0  1137.145n {vdd}  1146.23n {vdd}
+ 1146.27n 0  1155.23n 0  1155.27n {vdd}  1164.355n {vdd}  1164.395n 0  1173.355n 0  1173.395n {vdd}  1180.355n {vdd}
+ 1180.395n 0  1188.48n 0  1188.52n {vdd}  1196.48n {vdd}  1196.52n 0  1204.605n 0  1204.645n {vdd}  1212.605n {vdd}
+ 1212.645n 0  1220.73n 0  1220.77n {vdd}  1228.73n {vdd}  1228.77n 0  1236.855n 0  1236.895n {vdd}  1244.855n {vdd}
+ 1244.895n 0  1252.98n 0  1253.02n {vdd}  1260.98n {vdd}  1261.02n 0  1269.105n 0  1269.145n {vdd}  1278.105n {vdd}
+ 1278.145n 0  1287.23n 0  1287.27n {vdd}  1296.23n {vdd}  1296.27n 0  1305.355n 0  1305.395n {vdd}  1314.355n {vdd}
+ 1314.395n 0
+ )
rcode5 source5 code5 100

vcode4 source4 0 pwl(
+ 0n 0  116.94n 0  116.98n {vdd}  237.59n {vdd}  237.63n 0  361.96n 0  362n {vdd}  490.03n {vdd}
+ 490.07n 0  621.82n 0  621.86n {vdd}  757.32n {vdd}  757.36n 0  896.53n 0  896.57n {vdd}  1047.48n {vdd}
+ 1047.52n 0  1055.48n 0  1055.52n {vdd}  1063.605n {vdd}  1063.645n 0  1071.605n 0  1071.645n {vdd}  1079.73n {vdd}
+ 1079.77n 0  1087.73n 0  1087.77n {vdd}  1095.855n {vdd}  1095.895n 0  1103.855n 0  1103.895n {vdd}  1111.98n {vdd}
+ 1112.02n 0  1119.98n 0  1120.02n {vdd}  1128.105n {vdd}  1128.145n 0  1137.105n 0  1137.145n {vdd}  1146.23n {vdd}
+ 1146.27n 0  1155.23n 0  1155.27n {vdd}  1164.355n {vdd}  1164.395n 0  1173.355n 0  1173.395n {vdd}  1188.48n {vdd}
+ 1188.52n 0  1196.48n 0  1196.52n {vdd}  1204.605n {vdd}  1204.645n 0  1212.605n 0  1212.645n {vdd}  1220.73n {vdd}
+ 1220.77n 0  1228.73n 0  1228.77n {vdd}  1236.855n {vdd}  1236.895n 0  1244.855n 0  1244.895n {vdd}  1252.98n {vdd}
+ 1253.02n 0  1260.98n 0  1261.02n {vdd}  1269.105n {vdd}  1269.145n 0  1278.105n 0  1278.145n {vdd}  1287.23n {vdd}
+ 1287.27n 0  1296.23n 0  1296.27n {vdd}  1305.355n {vdd}  1305.395n 0  1314.355n 0  1314.395n {vdd}
+ )
rcode4 source4 code4 100

vcode3 source3 0 pwl(
+ 0n 0  58.01n 0  58.05n {vdd}  116.94n {vdd}  116.98n 0  176.8n 0  176.84n {vdd}  237.59n {vdd}
+ 237.63n 0  299.31n 0  299.35n {vdd}  361.96n {vdd}  362n 0  425.53n 0  425.57n {vdd}  490.03n {vdd}
+ 490.07n 0  555.46n 0  555.5n {vdd}  621.82n {vdd}  621.86n 0  689.11n 0  689.15n {vdd}  757.32n {vdd}
+ 757.36n 0  826.46n 0  826.5n {vdd}  896.53n {vdd}  896.57n 0  967.53n 0  967.57n {vdd}  1047.48n {vdd}
+ 1047.52n 0  1055.48n 0  1055.52n {vdd}  1063.605n {vdd}  1063.645n 0  1071.605n 0  1071.645n {vdd}  1079.73n {vdd}
+ 1079.77n 0  1087.73n 0  1087.77n {vdd}  1095.855n {vdd}  1095.895n 0  1103.855n 0  1103.895n {vdd}  1111.98n {vdd}
+ 1112.02n 0  1119.98n 0  1120.02n {vdd}  1128.105n {vdd}  1128.145n 0  1137.105n 0  1137.145n {vdd}  1146.23n {vdd}
+ 1146.27n 0  1155.23n 0  1155.27n {vdd}  1164.355n {vdd}  1164.395n 0  1173.355n 0  1173.395n {vdd}  1188.48n {vdd}
+ 1188.52n 0  1196.48n 0  1196.52n {vdd}  1204.605n {vdd}  1204.645n 0  1212.605n 0  1212.645n {vdd}  1220.73n {vdd}
+ 1220.77n 0  1228.73n 0  1228.77n {vdd}  1236.855n {vdd}  1236.895n 0  1244.855n 0  1244.895n {vdd}  1252.98n {vdd}
+ 1253.02n 0  1260.98n 0  1261.02n {vdd}  1269.105n {vdd}  1269.145n 0  1278.105n 0  1278.145n {vdd}  1287.23n {vdd}
+ 1287.27n 0  1296.23n 0  1296.27n {vdd}  1305.355n {vdd}  1305.395n 0  1314.355n 0  1314.395n {vdd}
+ )
rcode3 source3 code3 100

vcode2 source2 0 pwl(
+ 0n 0  28.89n 0  28.93n {vdd}  58.01n {vdd}  58.05n 0  87.36n 0  87.4n {vdd}  116.94n {vdd}
+ 116.98n 0  146.76n 0  146.8n {vdd}  176.8n {vdd}  176.84n 0  207.08n 0  207.12n {vdd}  237.59n {vdd}
+ 237.63n 0  268.33n 0  268.37n {vdd}  299.31n {vdd}  299.35n 0  330.52n 0  330.56n {vdd}  361.96n {vdd}
+ 362n 0  393.63n 0  393.67n {vdd}  425.53n {vdd}  425.57n 0  457.67n 0  457.71n {vdd}  490.03n {vdd}
+ 490.07n 0  522.63n 0  522.67n {vdd}  555.46n {vdd}  555.5n 0  588.53n 0  588.57n {vdd}  621.82n {vdd}
+ 621.86n 0  655.35n 0  655.39n {vdd}  689.11n {vdd}  689.15n 0  723.1n 0  723.14n {vdd}  757.32n {vdd}
+ 757.36n 0  791.78n 0  791.82n {vdd}  826.46n {vdd}  826.5n 0  861.38n 0  861.42n {vdd}  896.53n {vdd}
+ 896.57n 0  931.91n 0  931.95n {vdd}  967.53n {vdd}  967.57n 0  1003.38n 0  1003.42n {vdd}  1047.48n {vdd}
+ 1047.52n 0  1055.48n 0  1055.52n {vdd}  1063.605n {vdd}  1063.645n 0  1071.605n 0  1071.645n {vdd}  1079.73n {vdd}
+ 1079.77n 0  1087.73n 0  1087.77n {vdd}  1095.855n {vdd}  1095.895n 0  1103.855n 0  1103.895n {vdd}  1111.98n {vdd}
+ 1112.02n 0  1119.98n 0  1120.02n {vdd}  1128.105n {vdd}  1128.145n 0  1137.105n 0  1137.145n {vdd}  1146.23n {vdd}
+ 1146.27n 0  1155.23n 0  1155.27n {vdd}  1164.355n {vdd}  1164.395n 0  1173.355n 0  1173.395n {vdd}  1188.48n {vdd}
+ 1188.52n 0  1196.48n 0  1196.52n {vdd}  1204.605n {vdd}  1204.645n 0  1212.605n 0  1212.645n {vdd}  1220.73n {vdd}
+ 1220.77n 0  1228.73n 0  1228.77n {vdd}  1236.855n {vdd}  1236.895n 0  1244.855n 0  1244.895n {vdd}  1252.98n {vdd}
+ 1253.02n 0  1260.98n 0  1261.02n {vdd}  1269.105n {vdd}  1269.145n 0  1278.105n 0  1278.145n {vdd}  1287.23n {vdd}
+ 1287.27n 0  1296.23n 0  1296.27n {vdd}  1305.355n {vdd}  1305.395n 0  1314.355n 0  1314.395n {vdd}
+ )
rcode2 source2 code2 100

vcode1 source1 0 pwl(
+ 0n 0  14.41n 0  14.45n {vdd}  28.89n {vdd}  28.93n 0  43.42n 0  43.46n {vdd}  58.01n {vdd}
+ 58.05n 0  72.65n 0  72.69n {vdd}  87.36n {vdd}  87.4n 0  102.12n 0  102.16n {vdd}  116.94n {vdd}
+ 116.98n 0  131.82n 0  131.86n {vdd}  146.76n {vdd}  146.8n 0  161.75n 0  161.79n {vdd}  176.8n {vdd}
+ 176.84n 0  191.91n 0  191.95n {vdd}  207.08n {vdd}  207.12n 0  222.31n 0  222.35n {vdd}  237.59n {vdd}
+ 237.63n 0  252.93n 0  252.97n {vdd}  268.33n {vdd}  268.37n 0  283.79n 0  283.83n {vdd}  299.31n {vdd}
+ 299.35n 0  314.88n 0  314.92n {vdd}  330.52n {vdd}  330.56n 0  346.21n 0  346.25n {vdd}  361.96n {vdd}
+ 362n 0  377.76n 0  377.8n {vdd}  393.63n {vdd}  393.67n 0  409.55n 0  409.59n {vdd}  425.53n {vdd}
+ 425.57n 0  441.57n 0  441.61n {vdd}  457.67n {vdd}  457.71n 0  473.82n 0  473.86n {vdd}  490.03n {vdd}
+ 490.07n 0  506.3n 0  506.34n {vdd}  522.63n {vdd}  522.67n 0  539.02n 0  539.06n {vdd}  555.46n {vdd}
+ 555.5n 0  571.96n 0  572n {vdd}  588.53n {vdd}  588.57n 0  605.14n 0  605.18n {vdd}  621.82n {vdd}
+ 621.86n 0  638.55n 0  638.59n {vdd}  655.35n {vdd}  655.39n 0  672.2n 0  672.24n {vdd}  689.11n {vdd}
+ 689.15n 0  706.07n 0  706.11n {vdd}  723.1n {vdd}  723.14n 0  740.18n 0  740.22n {vdd}  757.32n {vdd}
+ 757.36n 0  774.52n 0  774.56n {vdd}  791.78n {vdd}  791.82n 0  809.09n 0  809.13n {vdd}  826.46n {vdd}
+ 826.5n 0  843.89n 0  843.93n {vdd}  861.38n {vdd}  861.42n 0  878.93n 0  878.97n {vdd}  896.53n {vdd}
+ 896.57n 0  914.19n 0  914.23n {vdd}  931.91n {vdd}  931.95n 0  949.69n 0  949.73n {vdd}  967.53n {vdd}
+ 967.57n 0  985.42n 0  985.46n {vdd}  1003.38n {vdd}  1003.42n 0  1021.39n 0  1021.43n {vdd}  1047.48n {vdd}
+ 1047.52n 0  1055.48n 0  1055.52n {vdd}  1063.605n {vdd}  1063.645n 0  1071.605n 0  1071.645n {vdd}  1079.73n {vdd}
+ 1079.77n 0  1087.73n 0  1087.77n {vdd}  1095.855n {vdd}  1095.895n 0  1103.855n 0  1103.895n {vdd}  1111.98n {vdd}
+ 1112.02n 0  1119.98n 0  1120.02n {vdd}  1128.105n {vdd}  1128.145n 0  1137.105n 0  1137.145n {vdd}  1146.23n {vdd}
+ 1146.27n 0  1155.23n 0  1155.27n {vdd}  1164.355n {vdd}  1164.395n 0  1173.355n 0  1173.395n {vdd}  1188.48n {vdd}
+ 1188.52n 0  1196.48n 0  1196.52n {vdd}  1204.605n {vdd}  1204.645n 0  1212.605n 0  1212.645n {vdd}  1220.73n {vdd}
+ 1220.77n 0  1228.73n 0  1228.77n {vdd}  1236.855n {vdd}  1236.895n 0  1244.855n 0  1244.895n {vdd}  1252.98n {vdd}
+ 1253.02n 0  1260.98n 0  1261.02n {vdd}  1269.105n {vdd}  1269.145n 0  1278.105n 0  1278.145n {vdd}  1287.23n {vdd}
+ 1287.27n 0  1296.23n 0  1296.27n {vdd}  1305.355n {vdd}  1305.395n 0  1314.355n 0  1314.395n {vdd}
+ )
rcode1 source1 code1 100

vcode0 source0 0 pwl(
+ 0n 0  7.2n 0  7.24n {vdd}  14.41n {vdd}  14.45n 0  21.64n 0  21.68n {vdd}  28.89n {vdd}
+ 28.93n 0  36.15n 0  36.19n {vdd}  43.42n {vdd}  43.46n 0  50.7n 0  50.74n {vdd}  58.01n {vdd}
+ 58.05n 0  65.32n 0  65.36n {vdd}  72.65n {vdd}  72.69n 0  80n 0  80.04n {vdd}  87.36n {vdd}
+ 87.4n 0  94.73n 0  94.77n {vdd}  102.12n {vdd}  102.16n 0  109.52n 0  109.56n {vdd}  116.94n {vdd}
+ 116.98n 0  124.37n 0  124.41n {vdd}  131.82n {vdd}  131.86n 0  139.28n 0  139.32n {vdd}  146.76n {vdd}
+ 146.8n 0  154.25n 0  154.29n {vdd}  161.75n {vdd}  161.79n 0  169.27n 0  169.31n {vdd}  176.8n {vdd}
+ 176.84n 0  184.35n 0  184.39n {vdd}  191.91n {vdd}  191.95n 0  199.49n 0  199.53n {vdd}  207.08n {vdd}
+ 207.12n 0  214.69n 0  214.73n {vdd}  222.31n {vdd}  222.35n 0  229.94n 0  229.98n {vdd}  237.59n {vdd}
+ 237.63n 0  245.26n 0  245.3n {vdd}  252.93n {vdd}  252.97n 0  260.63n 0  260.67n {vdd}  268.33n {vdd}
+ 268.37n 0  276.06n 0  276.1n {vdd}  283.79n {vdd}  283.83n 0  291.54n 0  291.58n {vdd}  299.31n {vdd}
+ 299.35n 0  307.09n 0  307.13n {vdd}  314.88n {vdd}  314.92n 0  322.69n 0  322.73n {vdd}  330.52n {vdd}
+ 330.56n 0  338.35n 0  338.39n {vdd}  346.21n {vdd}  346.25n 0  354.07n 0  354.11n {vdd}  361.96n {vdd}
+ 362n 0  369.85n 0  369.89n {vdd}  377.76n {vdd}  377.8n 0  385.69n 0  385.73n {vdd}  393.63n {vdd}
+ 393.67n 0  401.58n 0  401.62n {vdd}  409.55n {vdd}  409.59n 0  417.53n 0  417.57n {vdd}  425.53n {vdd}
+ 425.57n 0  433.54n 0  433.58n {vdd}  441.57n {vdd}  441.61n 0  449.61n 0  449.65n {vdd}  457.67n {vdd}
+ 457.71n 0  465.74n 0  465.78n {vdd}  473.82n {vdd}  473.86n 0  481.92n 0  481.96n {vdd}  490.03n {vdd}
+ 490.07n 0  498.16n 0  498.2n {vdd}  506.3n {vdd}  506.34n 0  514.46n 0  514.5n {vdd}  522.63n {vdd}
+ 522.67n 0  530.82n 0  530.86n {vdd}  539.02n {vdd}  539.06n 0  547.23n 0  547.27n {vdd}  555.46n {vdd}
+ 555.5n 0  563.71n 0  563.75n {vdd}  571.96n {vdd}  572n 0  580.24n 0  580.28n {vdd}  588.53n {vdd}
+ 588.57n 0  596.83n 0  596.87n {vdd}  605.14n {vdd}  605.18n 0  613.47n 0  613.51n {vdd}  621.82n {vdd}
+ 621.86n 0  630.18n 0  630.22n {vdd}  638.55n {vdd}  638.59n 0  646.94n 0  646.98n {vdd}  655.35n {vdd}
+ 655.39n 0  663.77n 0  663.81n {vdd}  672.2n {vdd}  672.24n 0  680.64n 0  680.68n {vdd}  689.11n {vdd}
+ 689.15n 0  697.58n 0  697.62n {vdd}  706.07n {vdd}  706.11n 0  714.58n 0  714.62n {vdd}  723.1n {vdd}
+ 723.14n 0  731.63n 0  731.67n {vdd}  740.18n {vdd}  740.22n 0  748.74n 0  748.78n {vdd}  757.32n {vdd}
+ 757.36n 0  765.91n 0  765.95n {vdd}  774.52n {vdd}  774.56n 0  783.14n 0  783.18n {vdd}  791.78n {vdd}
+ 791.82n 0  800.43n 0  800.47n {vdd}  809.09n {vdd}  809.13n 0  817.77n 0  817.81n {vdd}  826.46n {vdd}
+ 826.5n 0  835.17n 0  835.21n {vdd}  843.89n {vdd}  843.93n 0  852.63n 0  852.67n {vdd}  861.38n {vdd}
+ 861.42n 0  870.15n 0  870.19n {vdd}  878.93n {vdd}  878.97n 0  887.72n 0  887.76n {vdd}  896.53n {vdd}
+ 896.57n 0  905.36n 0  905.4n {vdd}  914.19n {vdd}  914.23n 0  923.05n 0  923.09n {vdd}  931.91n {vdd}
+ 931.95n 0  940.8n 0  940.84n {vdd}  949.69n {vdd}  949.73n 0  958.6n 0  958.64n {vdd}  967.53n {vdd}
+ 967.57n 0  976.47n 0  976.51n {vdd}  985.42n {vdd}  985.46n 0  994.39n 0  994.43n {vdd}  1003.38n {vdd}
+ 1003.42n 0  1012.37n 0  1012.41n {vdd}  1021.39n {vdd}  1021.43n 0  1030.41n 0  1030.45n {vdd}  1047.48n {vdd}
+ 1047.52n 0  1055.48n 0  1055.52n {vdd}  1063.605n {vdd}  1063.645n 0  1071.605n 0  1071.645n {vdd}  1079.73n {vdd}
+ 1079.77n 0  1087.73n 0  1087.77n {vdd}  1095.855n {vdd}  1095.895n 0  1103.855n 0  1103.895n {vdd}  1111.98n {vdd}
+ 1112.02n 0  1119.98n 0  1120.02n {vdd}  1128.105n {vdd}  1128.145n 0  1137.105n 0  1137.145n {vdd}  1146.23n {vdd}
+ 1146.27n 0  1155.23n 0  1155.27n {vdd}  1164.355n {vdd}  1164.395n 0  1173.355n 0  1173.395n {vdd}  1188.48n {vdd}
+ 1188.52n 0  1196.48n 0  1196.52n {vdd}  1204.605n {vdd}  1204.645n 0  1212.605n 0  1212.645n {vdd}  1220.73n {vdd}
+ 1220.77n 0  1228.73n 0  1228.77n {vdd}  1236.855n {vdd}  1236.895n 0  1244.855n 0  1244.895n {vdd}  1252.98n {vdd}
+ 1253.02n 0  1260.98n 0  1261.02n {vdd}  1269.105n {vdd}  1269.145n 0  1278.105n 0  1278.145n {vdd}  1287.23n {vdd}
+ 1287.27n 0  1296.23n 0  1296.27n {vdd}  1305.355n {vdd}  1305.395n 0  1314.355n 0  1314.395n {vdd}
+ )
rcode0 source0 code0 100

* Time steps above 10 ps move the delays of adjacent codes apart by a
* fraction of a picosecond.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 1321.4n
wrdata deskew.txt v(in) v(out) v(vdd) i(vdd) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
