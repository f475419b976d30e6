Common line code sweep and the track loop's single-code steps
* ==============================================================================
* common.sp  Common line delay, duty and glitches over the code
* ==============================================================================

* Under mismatch signoff sets MC_MM_SWITCH to 1. A sample then runs only a
* shorter code sweep, sized for the typical corner, and stops after it,
* because its row needs only the steps between adjacent codes. The netlist
* is the same in both cases, and only source levels and the stop time change.
.param    full = {vdd * (1 - MC_MM_SWITCH)}
.param    fast = {vdd * MC_MM_SWITCH}
.csparam  sweep_only = {MC_MM_SWITCH}

* the same switch for the post script, in the table
vmismatch mismatch 0     {MC_MM_SWITCH}

* supply and clock
vdd      vdd      0      {vdd}
vclock   clock    0      pulse(0 {vdd} 0.5n 40p 40p 0.46n 1n)
rclock   clock    in     100
vload    vdd_load 0      {vdd}

* line and its load in the path
* The spine driver takes its own supply, so that only the line's current is
* counted. The spine behind it is lumped: 160 fF of wire and 17 lane line
* inputs of about 5 fF.
xline    in code6 code5 code4 code3 code2 code1 code0 out vdd 0 common_line
cw_out   out      0      3f
xspine   out      spine  vdd_load 0 spine_driver
cspine   spine    0      245f

* ------------------------------------------------------------------------------
* Code schedule
* ------------------------------------------------------------------------------

* Codes 0 to 127 from 0 ns, each held for 7.2 ns plus 14.5 ps per code, which
* covers the line's delay at the slow corner, 1 ns for the select lines to
* settle and three clock periods. Then 63 and 64 swap at eight phases of the
* clock, each step once upwards and once downwards, 7 ns apart, and 31 and 32
* after them. These are the track loop's one-code steps at the two largest
* carries.

vcode6 source6 fast6 pwl(
+ 0n 0  490.03n 0  490.07n {full}  1039.46n {full}  1039.5n 0  1047.48n 0  1047.52n {full}  1055.48n {full}
+ 1055.52n 0  1063.605n 0  1063.645n {full}  1071.605n {full}  1071.645n 0  1079.73n 0  1079.77n {full}  1087.73n {full}
+ 1087.77n 0  1095.855n 0  1095.895n {full}  1103.855n {full}  1103.895n 0  1111.98n 0  1112.02n {full}  1119.98n {full}
+ 1120.02n 0  1128.105n 0  1128.145n {full}  1137.105n {full}  1137.145n 0  1146.23n 0  1146.27n {full}  1155.23n {full}
+ 1155.27n 0  1164.355n 0  1164.395n {full}  1173.355n {full}  1173.395n 0
+ )
rcode6 source6 code6 100

vcode5 source5 fast5 pwl(
+ 0n 0  237.59n 0  237.63n {full}  490.03n {full}  490.07n 0  757.32n 0  757.36n {full}  1047.48n {full}
+ 1047.52n 0  1055.48n 0  1055.52n {full}  1063.605n {full}  1063.645n 0  1071.605n 0  1071.645n {full}  1079.73n {full}
+ 1079.77n 0  1087.73n 0  1087.77n {full}  1095.855n {full}  1095.895n 0  1103.855n 0  1103.895n {full}  1111.98n {full}
+ 1112.02n 0  1119.98n 0  1120.02n {full}  1128.105n {full}  1128.145n 0  1137.105n 0  1137.145n {full}  1146.23n {full}
+ 1146.27n 0  1155.23n 0  1155.27n {full}  1164.355n {full}  1164.395n 0  1173.355n 0  1173.395n {full}  1180.355n {full}
+ 1180.395n 0  1188.48n 0  1188.52n {full}  1196.48n {full}  1196.52n 0  1204.605n 0  1204.645n {full}  1212.605n {full}
+ 1212.645n 0  1220.73n 0  1220.77n {full}  1228.73n {full}  1228.77n 0  1236.855n 0  1236.895n {full}  1244.855n {full}
+ 1244.895n 0  1252.98n 0  1253.02n {full}  1260.98n {full}  1261.02n 0  1269.105n 0  1269.145n {full}  1278.105n {full}
+ 1278.145n 0  1287.23n 0  1287.27n {full}  1296.23n {full}  1296.27n 0  1305.355n 0  1305.395n {full}  1314.355n {full}
+ 1314.395n 0
+ )
rcode5 source5 code5 100

vcode4 source4 fast4 pwl(
+ 0n 0  116.94n 0  116.98n {full}  237.59n {full}  237.63n 0  361.96n 0  362n {full}  490.03n {full}
+ 490.07n 0  621.82n 0  621.86n {full}  757.32n {full}  757.36n 0  896.53n 0  896.57n {full}  1047.48n {full}
+ 1047.52n 0  1055.48n 0  1055.52n {full}  1063.605n {full}  1063.645n 0  1071.605n 0  1071.645n {full}  1079.73n {full}
+ 1079.77n 0  1087.73n 0  1087.77n {full}  1095.855n {full}  1095.895n 0  1103.855n 0  1103.895n {full}  1111.98n {full}
+ 1112.02n 0  1119.98n 0  1120.02n {full}  1128.105n {full}  1128.145n 0  1137.105n 0  1137.145n {full}  1146.23n {full}
+ 1146.27n 0  1155.23n 0  1155.27n {full}  1164.355n {full}  1164.395n 0  1173.355n 0  1173.395n {full}  1188.48n {full}
+ 1188.52n 0  1196.48n 0  1196.52n {full}  1204.605n {full}  1204.645n 0  1212.605n 0  1212.645n {full}  1220.73n {full}
+ 1220.77n 0  1228.73n 0  1228.77n {full}  1236.855n {full}  1236.895n 0  1244.855n 0  1244.895n {full}  1252.98n {full}
+ 1253.02n 0  1260.98n 0  1261.02n {full}  1269.105n {full}  1269.145n 0  1278.105n 0  1278.145n {full}  1287.23n {full}
+ 1287.27n 0  1296.23n 0  1296.27n {full}  1305.355n {full}  1305.395n 0  1314.355n 0  1314.395n {full}
+ )
rcode4 source4 code4 100

vcode3 source3 fast3 pwl(
+ 0n 0  58.01n 0  58.05n {full}  116.94n {full}  116.98n 0  176.8n 0  176.84n {full}  237.59n {full}
+ 237.63n 0  299.31n 0  299.35n {full}  361.96n {full}  362n 0  425.53n 0  425.57n {full}  490.03n {full}
+ 490.07n 0  555.46n 0  555.5n {full}  621.82n {full}  621.86n 0  689.11n 0  689.15n {full}  757.32n {full}
+ 757.36n 0  826.46n 0  826.5n {full}  896.53n {full}  896.57n 0  967.53n 0  967.57n {full}  1047.48n {full}
+ 1047.52n 0  1055.48n 0  1055.52n {full}  1063.605n {full}  1063.645n 0  1071.605n 0  1071.645n {full}  1079.73n {full}
+ 1079.77n 0  1087.73n 0  1087.77n {full}  1095.855n {full}  1095.895n 0  1103.855n 0  1103.895n {full}  1111.98n {full}
+ 1112.02n 0  1119.98n 0  1120.02n {full}  1128.105n {full}  1128.145n 0  1137.105n 0  1137.145n {full}  1146.23n {full}
+ 1146.27n 0  1155.23n 0  1155.27n {full}  1164.355n {full}  1164.395n 0  1173.355n 0  1173.395n {full}  1188.48n {full}
+ 1188.52n 0  1196.48n 0  1196.52n {full}  1204.605n {full}  1204.645n 0  1212.605n 0  1212.645n {full}  1220.73n {full}
+ 1220.77n 0  1228.73n 0  1228.77n {full}  1236.855n {full}  1236.895n 0  1244.855n 0  1244.895n {full}  1252.98n {full}
+ 1253.02n 0  1260.98n 0  1261.02n {full}  1269.105n {full}  1269.145n 0  1278.105n 0  1278.145n {full}  1287.23n {full}
+ 1287.27n 0  1296.23n 0  1296.27n {full}  1305.355n {full}  1305.395n 0  1314.355n 0  1314.395n {full}
+ )
rcode3 source3 code3 100

vcode2 source2 fast2 pwl(
+ 0n 0  28.89n 0  28.93n {full}  58.01n {full}  58.05n 0  87.36n 0  87.4n {full}  116.94n {full}
+ 116.98n 0  146.76n 0  146.8n {full}  176.8n {full}  176.84n 0  207.08n 0  207.12n {full}  237.59n {full}
+ 237.63n 0  268.33n 0  268.37n {full}  299.31n {full}  299.35n 0  330.52n 0  330.56n {full}  361.96n {full}
+ 362n 0  393.63n 0  393.67n {full}  425.53n {full}  425.57n 0  457.67n 0  457.71n {full}  490.03n {full}
+ 490.07n 0  522.63n 0  522.67n {full}  555.46n {full}  555.5n 0  588.53n 0  588.57n {full}  621.82n {full}
+ 621.86n 0  655.35n 0  655.39n {full}  689.11n {full}  689.15n 0  723.1n 0  723.14n {full}  757.32n {full}
+ 757.36n 0  791.78n 0  791.82n {full}  826.46n {full}  826.5n 0  861.38n 0  861.42n {full}  896.53n {full}
+ 896.57n 0  931.91n 0  931.95n {full}  967.53n {full}  967.57n 0  1003.38n 0  1003.42n {full}  1047.48n {full}
+ 1047.52n 0  1055.48n 0  1055.52n {full}  1063.605n {full}  1063.645n 0  1071.605n 0  1071.645n {full}  1079.73n {full}
+ 1079.77n 0  1087.73n 0  1087.77n {full}  1095.855n {full}  1095.895n 0  1103.855n 0  1103.895n {full}  1111.98n {full}
+ 1112.02n 0  1119.98n 0  1120.02n {full}  1128.105n {full}  1128.145n 0  1137.105n 0  1137.145n {full}  1146.23n {full}
+ 1146.27n 0  1155.23n 0  1155.27n {full}  1164.355n {full}  1164.395n 0  1173.355n 0  1173.395n {full}  1188.48n {full}
+ 1188.52n 0  1196.48n 0  1196.52n {full}  1204.605n {full}  1204.645n 0  1212.605n 0  1212.645n {full}  1220.73n {full}
+ 1220.77n 0  1228.73n 0  1228.77n {full}  1236.855n {full}  1236.895n 0  1244.855n 0  1244.895n {full}  1252.98n {full}
+ 1253.02n 0  1260.98n 0  1261.02n {full}  1269.105n {full}  1269.145n 0  1278.105n 0  1278.145n {full}  1287.23n {full}
+ 1287.27n 0  1296.23n 0  1296.27n {full}  1305.355n {full}  1305.395n 0  1314.355n 0  1314.395n {full}
+ )
rcode2 source2 code2 100

vcode1 source1 fast1 pwl(
+ 0n 0  14.41n 0  14.45n {full}  28.89n {full}  28.93n 0  43.42n 0  43.46n {full}  58.01n {full}
+ 58.05n 0  72.65n 0  72.69n {full}  87.36n {full}  87.4n 0  102.12n 0  102.16n {full}  116.94n {full}
+ 116.98n 0  131.82n 0  131.86n {full}  146.76n {full}  146.8n 0  161.75n 0  161.79n {full}  176.8n {full}
+ 176.84n 0  191.91n 0  191.95n {full}  207.08n {full}  207.12n 0  222.31n 0  222.35n {full}  237.59n {full}
+ 237.63n 0  252.93n 0  252.97n {full}  268.33n {full}  268.37n 0  283.79n 0  283.83n {full}  299.31n {full}
+ 299.35n 0  314.88n 0  314.92n {full}  330.52n {full}  330.56n 0  346.21n 0  346.25n {full}  361.96n {full}
+ 362n 0  377.76n 0  377.8n {full}  393.63n {full}  393.67n 0  409.55n 0  409.59n {full}  425.53n {full}
+ 425.57n 0  441.57n 0  441.61n {full}  457.67n {full}  457.71n 0  473.82n 0  473.86n {full}  490.03n {full}
+ 490.07n 0  506.3n 0  506.34n {full}  522.63n {full}  522.67n 0  539.02n 0  539.06n {full}  555.46n {full}
+ 555.5n 0  571.96n 0  572n {full}  588.53n {full}  588.57n 0  605.14n 0  605.18n {full}  621.82n {full}
+ 621.86n 0  638.55n 0  638.59n {full}  655.35n {full}  655.39n 0  672.2n 0  672.24n {full}  689.11n {full}
+ 689.15n 0  706.07n 0  706.11n {full}  723.1n {full}  723.14n 0  740.18n 0  740.22n {full}  757.32n {full}
+ 757.36n 0  774.52n 0  774.56n {full}  791.78n {full}  791.82n 0  809.09n 0  809.13n {full}  826.46n {full}
+ 826.5n 0  843.89n 0  843.93n {full}  861.38n {full}  861.42n 0  878.93n 0  878.97n {full}  896.53n {full}
+ 896.57n 0  914.19n 0  914.23n {full}  931.91n {full}  931.95n 0  949.69n 0  949.73n {full}  967.53n {full}
+ 967.57n 0  985.42n 0  985.46n {full}  1003.38n {full}  1003.42n 0  1021.39n 0  1021.43n {full}  1047.48n {full}
+ 1047.52n 0  1055.48n 0  1055.52n {full}  1063.605n {full}  1063.645n 0  1071.605n 0  1071.645n {full}  1079.73n {full}
+ 1079.77n 0  1087.73n 0  1087.77n {full}  1095.855n {full}  1095.895n 0  1103.855n 0  1103.895n {full}  1111.98n {full}
+ 1112.02n 0  1119.98n 0  1120.02n {full}  1128.105n {full}  1128.145n 0  1137.105n 0  1137.145n {full}  1146.23n {full}
+ 1146.27n 0  1155.23n 0  1155.27n {full}  1164.355n {full}  1164.395n 0  1173.355n 0  1173.395n {full}  1188.48n {full}
+ 1188.52n 0  1196.48n 0  1196.52n {full}  1204.605n {full}  1204.645n 0  1212.605n 0  1212.645n {full}  1220.73n {full}
+ 1220.77n 0  1228.73n 0  1228.77n {full}  1236.855n {full}  1236.895n 0  1244.855n 0  1244.895n {full}  1252.98n {full}
+ 1253.02n 0  1260.98n 0  1261.02n {full}  1269.105n {full}  1269.145n 0  1278.105n 0  1278.145n {full}  1287.23n {full}
+ 1287.27n 0  1296.23n 0  1296.27n {full}  1305.355n {full}  1305.395n 0  1314.355n 0  1314.395n {full}
+ )
rcode1 source1 code1 100

vcode0 source0 fast0 pwl(
+ 0n 0  7.2n 0  7.24n {full}  14.41n {full}  14.45n 0  21.64n 0  21.68n {full}  28.89n {full}
+ 28.93n 0  36.15n 0  36.19n {full}  43.42n {full}  43.46n 0  50.7n 0  50.74n {full}  58.01n {full}
+ 58.05n 0  65.32n 0  65.36n {full}  72.65n {full}  72.69n 0  80n 0  80.04n {full}  87.36n {full}
+ 87.4n 0  94.73n 0  94.77n {full}  102.12n {full}  102.16n 0  109.52n 0  109.56n {full}  116.94n {full}
+ 116.98n 0  124.37n 0  124.41n {full}  131.82n {full}  131.86n 0  139.28n 0  139.32n {full}  146.76n {full}
+ 146.8n 0  154.25n 0  154.29n {full}  161.75n {full}  161.79n 0  169.27n 0  169.31n {full}  176.8n {full}
+ 176.84n 0  184.35n 0  184.39n {full}  191.91n {full}  191.95n 0  199.49n 0  199.53n {full}  207.08n {full}
+ 207.12n 0  214.69n 0  214.73n {full}  222.31n {full}  222.35n 0  229.94n 0  229.98n {full}  237.59n {full}
+ 237.63n 0  245.26n 0  245.3n {full}  252.93n {full}  252.97n 0  260.63n 0  260.67n {full}  268.33n {full}
+ 268.37n 0  276.06n 0  276.1n {full}  283.79n {full}  283.83n 0  291.54n 0  291.58n {full}  299.31n {full}
+ 299.35n 0  307.09n 0  307.13n {full}  314.88n {full}  314.92n 0  322.69n 0  322.73n {full}  330.52n {full}
+ 330.56n 0  338.35n 0  338.39n {full}  346.21n {full}  346.25n 0  354.07n 0  354.11n {full}  361.96n {full}
+ 362n 0  369.85n 0  369.89n {full}  377.76n {full}  377.8n 0  385.69n 0  385.73n {full}  393.63n {full}
+ 393.67n 0  401.58n 0  401.62n {full}  409.55n {full}  409.59n 0  417.53n 0  417.57n {full}  425.53n {full}
+ 425.57n 0  433.54n 0  433.58n {full}  441.57n {full}  441.61n 0  449.61n 0  449.65n {full}  457.67n {full}
+ 457.71n 0  465.74n 0  465.78n {full}  473.82n {full}  473.86n 0  481.92n 0  481.96n {full}  490.03n {full}
+ 490.07n 0  498.16n 0  498.2n {full}  506.3n {full}  506.34n 0  514.46n 0  514.5n {full}  522.63n {full}
+ 522.67n 0  530.82n 0  530.86n {full}  539.02n {full}  539.06n 0  547.23n 0  547.27n {full}  555.46n {full}
+ 555.5n 0  563.71n 0  563.75n {full}  571.96n {full}  572n 0  580.24n 0  580.28n {full}  588.53n {full}
+ 588.57n 0  596.83n 0  596.87n {full}  605.14n {full}  605.18n 0  613.47n 0  613.51n {full}  621.82n {full}
+ 621.86n 0  630.18n 0  630.22n {full}  638.55n {full}  638.59n 0  646.94n 0  646.98n {full}  655.35n {full}
+ 655.39n 0  663.77n 0  663.81n {full}  672.2n {full}  672.24n 0  680.64n 0  680.68n {full}  689.11n {full}
+ 689.15n 0  697.58n 0  697.62n {full}  706.07n {full}  706.11n 0  714.58n 0  714.62n {full}  723.1n {full}
+ 723.14n 0  731.63n 0  731.67n {full}  740.18n {full}  740.22n 0  748.74n 0  748.78n {full}  757.32n {full}
+ 757.36n 0  765.91n 0  765.95n {full}  774.52n {full}  774.56n 0  783.14n 0  783.18n {full}  791.78n {full}
+ 791.82n 0  800.43n 0  800.47n {full}  809.09n {full}  809.13n 0  817.77n 0  817.81n {full}  826.46n {full}
+ 826.5n 0  835.17n 0  835.21n {full}  843.89n {full}  843.93n 0  852.63n 0  852.67n {full}  861.38n {full}
+ 861.42n 0  870.15n 0  870.19n {full}  878.93n {full}  878.97n 0  887.72n 0  887.76n {full}  896.53n {full}
+ 896.57n 0  905.36n 0  905.4n {full}  914.19n {full}  914.23n 0  923.05n 0  923.09n {full}  931.91n {full}
+ 931.95n 0  940.8n 0  940.84n {full}  949.69n {full}  949.73n 0  958.6n 0  958.64n {full}  967.53n {full}
+ 967.57n 0  976.47n 0  976.51n {full}  985.42n {full}  985.46n 0  994.39n 0  994.43n {full}  1003.38n {full}
+ 1003.42n 0  1012.37n 0  1012.41n {full}  1021.39n {full}  1021.43n 0  1030.41n 0  1030.45n {full}  1047.48n {full}
+ 1047.52n 0  1055.48n 0  1055.52n {full}  1063.605n {full}  1063.645n 0  1071.605n 0  1071.645n {full}  1079.73n {full}
+ 1079.77n 0  1087.73n 0  1087.77n {full}  1095.855n {full}  1095.895n 0  1103.855n 0  1103.895n {full}  1111.98n {full}
+ 1112.02n 0  1119.98n 0  1120.02n {full}  1128.105n {full}  1128.145n 0  1137.105n 0  1137.145n {full}  1146.23n {full}
+ 1146.27n 0  1155.23n 0  1155.27n {full}  1164.355n {full}  1164.395n 0  1173.355n 0  1173.395n {full}  1188.48n {full}
+ 1188.52n 0  1196.48n 0  1196.52n {full}  1204.605n {full}  1204.645n 0  1212.605n 0  1212.645n {full}  1220.73n {full}
+ 1220.77n 0  1228.73n 0  1228.77n {full}  1236.855n {full}  1236.895n 0  1244.855n 0  1244.895n {full}  1252.98n {full}
+ 1253.02n 0  1260.98n 0  1261.02n {full}  1269.105n {full}  1269.145n 0  1278.105n 0  1278.145n {full}  1287.23n {full}
+ 1287.27n 0  1296.23n 0  1296.27n {full}  1305.355n {full}  1305.395n 0  1314.355n 0  1314.395n {full}
+ )
rcode0 source0 code0 100

* ------------------------------------------------------------------------------
* Sweep of a mismatch sample
* ------------------------------------------------------------------------------

* Codes 0 to 127 from 0 ns, each held for 6.6 ns plus 11 ps per code, which
* covers the line's delay at the typical corner, 1 ns for the select lines
* and three clock periods with about 0.25 ns to spare, because the duty needs
* two whole periods at any phase. These sources sit in
* series with the ones above and only one set moves: the schedule above at
* the corners, this one under mismatch. Samples run at tt. At a slower
* corner the post script finds a code held too briefly and fails.

vfast6 fast6 0 pwl(
+ 0n 0  444.576n 0  444.616n {fast}
+ )

vfast5 fast5 0 pwl(
+ 0n 0  216.656n 0  216.696n {fast}  444.576n {fast}  444.616n 0  683.76n 0  683.8n {fast}
+ )

vfast4 fast4 0 pwl(
+ 0n 0  106.92n 0  106.96n {fast}  216.656n {fast}  216.696n 0  329.208n 0  329.248n {fast}  444.576n {fast}
+ 444.616n 0  562.76n 0  562.8n {fast}  683.76n {fast}  683.8n 0  807.576n 0  807.616n {fast}
+ )

vfast3 fast3 0 pwl(
+ 0n 0  53.108n 0  53.148n {fast}  106.92n {fast}  106.96n 0  161.436n 0  161.476n {fast}  216.656n {fast}
+ 216.696n 0  272.58n 0  272.62n {fast}  329.208n {fast}  329.248n 0  386.54n 0  386.58n {fast}  444.576n {fast}
+ 444.616n 0  503.316n 0  503.356n {fast}  562.76n {fast}  562.8n 0  622.908n 0  622.948n {fast}  683.76n {fast}
+ 683.8n 0  745.316n 0  745.356n {fast}  807.576n {fast}  807.616n 0  870.54n 0  870.58n {fast}
+ )

vfast2 fast2 0 pwl(
+ 0n 0  26.466n 0  26.506n {fast}  53.108n {fast}  53.148n 0  79.926n 0  79.966n {fast}  106.92n {fast}
+ 106.96n 0  134.09n 0  134.13n {fast}  161.436n {fast}  161.476n 0  188.958n 0  188.998n {fast}  216.656n {fast}
+ 216.696n 0  244.53n 0  244.57n {fast}  272.58n {fast}  272.62n 0  300.806n 0  300.846n {fast}  329.208n {fast}
+ 329.248n 0  357.786n 0  357.826n {fast}  386.54n {fast}  386.58n 0  415.47n 0  415.51n {fast}  444.576n {fast}
+ 444.616n 0  473.858n 0  473.898n {fast}  503.316n {fast}  503.356n 0  532.95n 0  532.99n {fast}  562.76n {fast}
+ 562.8n 0  592.746n 0  592.786n {fast}  622.908n {fast}  622.948n 0  653.246n 0  653.286n {fast}  683.76n {fast}
+ 683.8n 0  714.45n 0  714.49n {fast}  745.316n {fast}  745.356n 0  776.358n 0  776.398n {fast}  807.576n {fast}
+ 807.616n 0  838.97n 0  839.01n {fast}  870.54n {fast}  870.58n 0  902.286n 0  902.326n {fast}
+ )

vfast1 fast1 0 pwl(
+ 0n 0  13.211n 0  13.251n {fast}  26.466n {fast}  26.506n 0  39.765n 0  39.805n {fast}  53.108n {fast}
+ 53.148n 0  66.495n 0  66.535n {fast}  79.926n {fast}  79.966n 0  93.401n 0  93.441n {fast}  106.92n {fast}
+ 106.96n 0  120.483n 0  120.523n {fast}  134.09n {fast}  134.13n 0  147.741n 0  147.781n {fast}  161.436n {fast}
+ 161.476n 0  175.175n 0  175.215n {fast}  188.958n {fast}  188.998n 0  202.785n 0  202.825n {fast}  216.656n {fast}
+ 216.696n 0  230.571n 0  230.611n {fast}  244.53n {fast}  244.57n 0  258.533n 0  258.573n {fast}  272.58n {fast}
+ 272.62n 0  286.671n 0  286.711n {fast}  300.806n {fast}  300.846n 0  314.985n 0  315.025n {fast}  329.208n {fast}
+ 329.248n 0  343.475n 0  343.515n {fast}  357.786n {fast}  357.826n 0  372.141n 0  372.181n {fast}  386.54n {fast}
+ 386.58n 0  400.983n 0  401.023n {fast}  415.47n {fast}  415.51n 0  430.001n 0  430.041n {fast}  444.576n {fast}
+ 444.616n 0  459.195n 0  459.235n {fast}  473.858n {fast}  473.898n 0  488.565n 0  488.605n {fast}  503.316n {fast}
+ 503.356n 0  518.111n 0  518.151n {fast}  532.95n {fast}  532.99n 0  547.833n 0  547.873n {fast}  562.76n {fast}
+ 562.8n 0  577.731n 0  577.771n {fast}  592.746n {fast}  592.786n 0  607.805n 0  607.845n {fast}  622.908n {fast}
+ 622.948n 0  638.055n 0  638.095n {fast}  653.246n {fast}  653.286n 0  668.481n 0  668.521n {fast}  683.76n {fast}
+ 683.8n 0  699.083n 0  699.123n {fast}  714.45n {fast}  714.49n 0  729.861n 0  729.901n {fast}  745.316n {fast}
+ 745.356n 0  760.815n 0  760.855n {fast}  776.358n {fast}  776.398n 0  791.945n 0  791.985n {fast}  807.576n {fast}
+ 807.616n 0  823.251n 0  823.291n {fast}  838.97n {fast}  839.01n 0  854.733n 0  854.773n {fast}  870.54n {fast}
+ 870.58n 0  886.391n 0  886.431n {fast}  902.286n {fast}  902.326n 0  918.225n 0  918.265n {fast}
+ )

vfast0 fast0 0 pwl(
+ 0n 0  6.6n 0  6.64n {fast}  13.211n {fast}  13.251n 0  19.833n 0  19.873n {fast}  26.466n {fast}
+ 26.506n 0  33.11n 0  33.15n {fast}  39.765n {fast}  39.805n 0  46.431n 0  46.471n {fast}  53.108n {fast}
+ 53.148n 0  59.796n 0  59.836n {fast}  66.495n {fast}  66.535n 0  73.205n 0  73.245n {fast}  79.926n {fast}
+ 79.966n 0  86.658n 0  86.698n {fast}  93.401n {fast}  93.441n 0  100.155n 0  100.195n {fast}  106.92n {fast}
+ 106.96n 0  113.696n 0  113.736n {fast}  120.483n {fast}  120.523n 0  127.281n 0  127.321n {fast}  134.09n {fast}
+ 134.13n 0  140.91n 0  140.95n {fast}  147.741n {fast}  147.781n 0  154.583n 0  154.623n {fast}  161.436n {fast}
+ 161.476n 0  168.3n 0  168.34n {fast}  175.175n {fast}  175.215n 0  182.061n 0  182.101n {fast}  188.958n {fast}
+ 188.998n 0  195.866n 0  195.906n {fast}  202.785n {fast}  202.825n 0  209.715n 0  209.755n {fast}  216.656n {fast}
+ 216.696n 0  223.608n 0  223.648n {fast}  230.571n {fast}  230.611n 0  237.545n 0  237.585n {fast}  244.53n {fast}
+ 244.57n 0  251.526n 0  251.566n {fast}  258.533n {fast}  258.573n 0  265.551n 0  265.591n {fast}  272.58n {fast}
+ 272.62n 0  279.62n 0  279.66n {fast}  286.671n {fast}  286.711n 0  293.733n 0  293.773n {fast}  300.806n {fast}
+ 300.846n 0  307.89n 0  307.93n {fast}  314.985n {fast}  315.025n 0  322.091n 0  322.131n {fast}  329.208n {fast}
+ 329.248n 0  336.336n 0  336.376n {fast}  343.475n {fast}  343.515n 0  350.625n 0  350.665n {fast}  357.786n {fast}
+ 357.826n 0  364.958n 0  364.998n {fast}  372.141n {fast}  372.181n 0  379.335n 0  379.375n {fast}  386.54n {fast}
+ 386.58n 0  393.756n 0  393.796n {fast}  400.983n {fast}  401.023n 0  408.221n 0  408.261n {fast}  415.47n {fast}
+ 415.51n 0  422.73n 0  422.77n {fast}  430.001n {fast}  430.041n 0  437.283n 0  437.323n {fast}  444.576n {fast}
+ 444.616n 0  451.88n 0  451.92n {fast}  459.195n {fast}  459.235n 0  466.521n 0  466.561n {fast}  473.858n {fast}
+ 473.898n 0  481.206n 0  481.246n {fast}  488.565n {fast}  488.605n 0  495.935n 0  495.975n {fast}  503.316n {fast}
+ 503.356n 0  510.708n 0  510.748n {fast}  518.111n {fast}  518.151n 0  525.525n 0  525.565n {fast}  532.95n {fast}
+ 532.99n 0  540.386n 0  540.426n {fast}  547.833n {fast}  547.873n 0  555.291n 0  555.331n {fast}  562.76n {fast}
+ 562.8n 0  570.24n 0  570.28n {fast}  577.731n {fast}  577.771n 0  585.233n 0  585.273n {fast}  592.746n {fast}
+ 592.786n 0  600.27n 0  600.31n {fast}  607.805n {fast}  607.845n 0  615.351n 0  615.391n {fast}  622.908n {fast}
+ 622.948n 0  630.476n 0  630.516n {fast}  638.055n {fast}  638.095n 0  645.645n 0  645.685n {fast}  653.246n {fast}
+ 653.286n 0  660.858n 0  660.898n {fast}  668.481n {fast}  668.521n 0  676.115n 0  676.155n {fast}  683.76n {fast}
+ 683.8n 0  691.416n 0  691.456n {fast}  699.083n {fast}  699.123n 0  706.761n 0  706.801n {fast}  714.45n {fast}
+ 714.49n 0  722.15n 0  722.19n {fast}  729.861n {fast}  729.901n 0  737.583n 0  737.623n {fast}  745.316n {fast}
+ 745.356n 0  753.06n 0  753.1n {fast}  760.815n {fast}  760.855n 0  768.581n 0  768.621n {fast}  776.358n {fast}
+ 776.398n 0  784.146n 0  784.186n {fast}  791.945n {fast}  791.985n 0  799.755n 0  799.795n {fast}  807.576n {fast}
+ 807.616n 0  815.408n 0  815.448n {fast}  823.251n {fast}  823.291n 0  831.105n 0  831.145n {fast}  838.97n {fast}
+ 839.01n 0  846.846n 0  846.886n {fast}  854.733n {fast}  854.773n 0  862.631n 0  862.671n {fast}  870.54n {fast}
+ 870.58n 0  878.46n 0  878.5n {fast}  886.391n {fast}  886.431n 0  894.333n 0  894.373n {fast}  902.286n {fast}
+ 902.326n 0  910.25n 0  910.29n {fast}  918.225n {fast}  918.265n 0  926.211n 0  926.251n {fast}
+ )

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

* Time steps above 10 ps move the delays of adjacent codes apart by a
* fraction of a picosecond.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if sweep_only > 0.5
  tran 10p 934.1n
else
  tran 10p 1321.4n
end
wrdata common.txt v(in) v(out) v(vdd) i(vdd) v(mismatch) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
