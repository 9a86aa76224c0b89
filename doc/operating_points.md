# Operating points

Written by `make oppoint` (siskin/oppoint.py) on 2026-12-20 from the oppoint bench on the
schematic netlists at ss_cold, ff_cold. Each figure is the smallest vds - vdsat of a signal-path transistor over
nine snapshots of a 50 ke- frame: just after RST rises, in the clear, just after RST falls, at the end
of the reset-level window, after the transfer, just after the signal window opens, at its end, and at
the start and end of the following HOLD. The reset amplifier is judged only while RST is high.
Switches, dummies, MOS capacitors and logic drivers are left out. The target is at least 100 mV.

| Cell | ss_cold, smallest (mV) | device and snapshot | ff_cold, smallest (mV) | device and snapshot |
|---|---|---|---|---|
| bias | 513 | XMN2, rst_fall | 586 | XMN1, rst_rise |
| integrator | 83 | XMKN, hold_start | -109 | XMIP, hold_start |
| preamp | 115 | XMS2, hold_start | 127 | XMP1, rst_fall |
| reset_amp | -40 | XMKA, rst_rise | -43 | XMKA, rst_rise |
| s2d | 128 | XMP1, rst_fall | 180 | XM5, phis_start |

## Every device

| Cell | Device | ss_cold (mV) | at | ff_cold (mV) | at |
|---|---|---|---|---|---|
| bias | XMN1 | 608 | rst_fall | 586 | rst_rise |
| bias | XMN2 | 513 | rst_fall | 928 | rst_fall |
| bias | XMO1 | 534 | transfer | 808 | rst_rise |
| bias | XMO2 | 519 | hold_start | 805 | rst_rise |
| bias | XMO3 | 581 | rst_fall | 869 | rst_fall |
| bias | XMO4 | 688 | hold_start | 981 | rst_rise |
| bias | XMP1 | 677 | rst_fall | 964 | rst_fall |
| bias | XMP2 | 756 | clear | 607 | rst_rise |
| integrator | XMB1 | 622 | rst_fall | 600 | hold_start |
| integrator | XMB10 | 867 | rst_rise | 845 | hold_end |
| integrator | XMB11 | 123 | hold_start | 118 | rst_fall |
| integrator | XMB12 | 219 | rst_rise | 575 | rst_rise |
| integrator | XMB13 | 1088 | hold_start | 1070 | rst_fall |
| integrator | XMB2 | 136 | hold_start | 444 | rst_fall |
| integrator | XMB3 | 1177 | rst_rise | 1168 | phis_start |
| integrator | XMB4 | 675 | hold_start | 983 | hold_start |
| integrator | XMB5 | 438 | hold_start | 385 | hold_start |
| integrator | XMB6 | 115 | rst_fall | 118 | rst_fall |
| integrator | XMB7 | 441 | hold_start | 708 | hold_start |
| integrator | XMB8 | 672 | rst_fall | 654 | rst_fall |
| integrator | XMB9 | 442 | rst_rise | 803 | rst_rise |
| integrator | XMCNN | 249 | phis_end | 119 | hold_end |
| integrator | XMCNP | 512 | rst_fall | 431 | hold_start |
| integrator | XMCPN | 559 | rst_rise | 727 | rst_rise |
| integrator | XMCPP | 298 | hold_end | 74 | hold_end |
| integrator | XMIN | 732 | rst_fall | 538 | rst_fall |
| integrator | XMIP | 663 | hold_start | -109 | hold_start |
| integrator | XMKN | 83 | hold_start | 91 | hold_start |
| integrator | XMKP | 106 | rst_fall | 113 | rst_fall |
| integrator | XMQN | 1210 | hold_start | 1249 | hold_end |
| integrator | XMQP | 1211 | rst_rise | 1254 | rst_rise |
| integrator | XMQR | 1381 | hold_start | 1433 | rst_rise |
| integrator | XMQT | 103 | rst_fall | 400 | hold_start |
| integrator | XMSN | 109 | rst_fall | 108 | rst_fall |
| integrator | XMSP | 109 | rst_fall | 107 | phis_end |
| integrator | XMTAIL | 344 | rst_rise | 856 | hold_end |
| preamp | XM1 | 662 | hold_start | 431 | hold_start |
| preamp | XM2 | 671 | rst_fall | 459 | rst_rise |
| preamp | XMB0 | 669 | hold_end | 647 | hold_start |
| preamp | XMB1 | 571 | transfer | 1009 | transfer |
| preamp | XMB2 | 692 | hold_end | 523 | rst_fall |
| preamp | XMB3 | 389 | phir_end | 623 | rst_rise |
| preamp | XMB4 | 604 | hold_start | 577 | phis_end |
| preamp | XMB5 | 543 | transfer | 975 | hold_start |
| preamp | XMB6 | 557 | hold_end | 377 | hold_end |
| preamp | XMB7 | 590 | phir_end | 866 | clear |
| preamp | XMB8 | 582 | hold_start | 551 | phis_end |
| preamp | XMC1 | 373 | rst_fall | 762 | rst_fall |
| preamp | XMC2 | 368 | rst_rise | 281 | hold_start |
| preamp | XMF | 981 | transfer | 1293 | transfer |
| preamp | XMN2 | 918 | phir_end | 846 | rst_fall |
| preamp | XMNF | 272 | rst_rise | 244 | rst_fall |
| preamp | XMP1 | 130 | rst_fall | 127 | rst_fall |
| preamp | XMP2 | 130 | rst_fall | 157 | rst_fall |
| preamp | XMP3 | 458 | hold_start | 211 | hold_start |
| preamp | XMP4 | 462 | hold_start | 727 | rst_fall |
| preamp | XMP5 | 240 | transfer | 535 | transfer |
| preamp | XMS1 | 129 | rst_fall | 167 | rst_fall |
| preamp | XMS2 | 115 | hold_start | 156 | hold_start |
| preamp | XMT | 315 | rst_fall | 723 | clear |
| reset_amp | XMA | 380 | clear | 261 | clear |
| reset_amp | XMB | 376 | clear | 265 | clear |
| reset_amp | XMB0 | 669 | clear | 647 | clear |
| reset_amp | XMB1 | 453 | clear | 830 | clear |
| reset_amp | XMB2 | 172 | rst_rise | 413 | rst_rise |
| reset_amp | XMKA | -40 | rst_rise | -43 | rst_rise |
| reset_amp | XMKB | -40 | rst_rise | -43 | rst_rise |
| reset_amp | XMKC | -39 | rst_rise | -41 | rst_rise |
| reset_amp | XMNA | -37 | rst_rise | -39 | rst_rise |
| reset_amp | XMNB | -37 | rst_rise | -39 | rst_rise |
| reset_amp | XMNC | 170 | clear | 469 | clear |
| reset_amp | XMNO | 290 | clear | 249 | clear |
| reset_amp | XMPC | -36 | rst_rise | -37 | rst_rise |
| reset_amp | XMPO | 1017 | clear | 1339 | clear |
| reset_amp | XMTA | 125 | clear | 483 | clear |
| reset_amp | XMTB | 126 | clear | 482 | clear |
| s2d | XM1 | 539 | hold_start | 440 | hold_start |
| s2d | XM2 | 493 | phis_start | 404 | phis_start |
| s2d | XM3 | 525 | hold_end | 500 | rst_rise |
| s2d | XM4 | 577 | rst_rise | 536 | hold_start |
| s2d | XM5 | 238 | hold_start | 180 | phis_start |
| s2d | XMB0 | 668 | rst_rise | 643 | rst_rise |
| s2d | XMB1 | 652 | hold_start | 1109 | rst_fall |
| s2d | XMP0 | 687 | phis_start | 517 | hold_start |
| s2d | XMP1 | 128 | rst_fall | 480 | rst_rise |
| s2d | XMP2 | 1012 | phir_end | 1317 | hold_end |
