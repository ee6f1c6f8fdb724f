* rf_drive: the specification's RF drive (architecture.md, ports RFIP, RFIN).
* Two 50 ohm sources in antiphase, 2.4 GHz trapezoids with 50 ps 10-90% edges
* (62.5 ps 0-100%), whose fundamental gives 0 dBm available differential power:
*   differential open-circuit fundamental Vd = sqrt(8 * 100 ohm * 1 mW) = 0.894 V,
*   one side's fundamental 0.447 V; a trapezoid of amplitude A with 0-100% edge tr
*   has the fundamental (4 A / pi) sin(pi f tr)/(pi f tr), so with f tr = 0.15,
*   A = 0.447 pi / (4 * 0.9634) = 0.3645 V.
* The sources sit at 0 V DC: the macro's input match blocks DC.
* Parameter amp (default 0.3645) scales the drive; amp = 0 is RF idle.
.subckt rf_drive p n amp=0.3645
Vp sp 0 PULSE({-amp} {amp} 0 62.5p 62.5p 145.833p 416.667p)
Rp sp p 50
Vn sn 0 PULSE({amp} {-amp} 0 62.5p 62.5p 145.833p 416.667p)
Rn sn n 50
.ends rf_drive
