* ------------------------------------------------------------------------------
* pelmdll.sp    Top level of the multiplying DLL
* ------------------------------------------------------------------------------
* Included by the benches. The controller's outputs arrive as the static pins
* r0 to r2, band0 to band3, inj, rst, pump_en, preset, pd and clk_en.

.subckt pelmdll vdd vss ref r0 r1 r2 band0 band1 band2 band3 inj rst pump_en
+ preset pd clk_en clk_out tc hit

xbias vdd vss ref pd icp iline vmid bias
xpfd  vdd vss refpd fb pump_en up upb dn dnb pfd
xpump vdd vss up upb dn dnb icp vmid vctrl pump
xcap  vdd vss vctrl vmid preset loopcap
xline vdd vss ref vctrl iline band0 band1 band2 band3 win ld inj clk fb refpd
+ hit tap line
xcnt  vdd vss tap r0 r1 r2 rst win ld tc counter
xbuf  vdd vss clk clk_en clk_out buffer

Cw_icp icp vss {cwire}
Cw_iline iline vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_clk clk vss {cwire}
Cw_fb fb vss {cwire}
Cw_refpd refpd vss {cwire}
Cw_win win vss {cwire}
Cw_ld ld vss {cwire}
Cw_tap tap vss {cwire}

.ends pelmdll
