.subckt loop_filter OUT VSSB vinit=0
* SERIES RESISTOR
* 10.0 kOhm at res_typ
XRzero OUT zero VSSB rppd w=2u l=77.1u b=0 m=1

* SERIES CAPACITOR
* Four units of 117.6 pF, 470.6 pF in total at cap_typ. The ic values set
* the starting voltage of a transient run with uic.
XCzero1 zero VSSB cap_cmim w=280u l=280u m=1 ic={vinit}
XCzero2 zero VSSB cap_cmim w=280u l=280u m=1 ic={vinit}
XCzero3 zero VSSB cap_cmim w=280u l=280u m=1 ic={vinit}
XCzero4 zero VSSB cap_cmim w=280u l=280u m=1 ic={vinit}

* SHUNT CAPACITOR
* Two units of 23.5 pF, 47.1 pF in total at cap_typ
XCshunt1 OUT VSSB cap_cmim w=125.2u l=125.2u m=1 ic={vinit}
XCshunt2 OUT VSSB cap_cmim w=125.2u l=125.2u m=1 ic={vinit}
.ends loop_filter
