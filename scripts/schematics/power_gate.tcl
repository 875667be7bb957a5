source [file join [file dirname [info script]] schgen.tcl]

sch::begin
sch::note {Periphery header, decoupling and rail-good detector}
sch::pins ipin {HDR_B}
sch::pins opin {VDDP VDDP_OK}
sch::pins iopin {VDD VSS}

# header gate drive on VDD
sch::fet pfet_01v8_hvt MG1P 4 0.15 HDR HDR_B VDD VDD {high threshold, off for the whole power-down, wide so HDR rises within 0.1 ns}
sch::fet nfet_01v8 MG1N 1 0.15 HDR HDR_B VSS VSS {}
sch::fet pfet_01v8 MG2P 6 0.15 HEADER_GATE HDR VDD VDD {fast turn-off}
sch::fet nfet_01v8 MG2N 5 0.15 HEADER_GATE HDR VSS VSS {slews the turn-on over about 0.5 ns, VDD droop into 1 ohm at most 42 mV}
sch::newrow

# header
sch::fet pfet_01v8_hvt MH 600 0.15 VDDP HEADER_GATE VDD VDD {about 8 ohm at ss, peak precharge current with little drop} 60
sch::newrow

# VDDP decoupling
sch::fet nfet_01v8 MDC 120 4 VSS VDDP VSS VSS {gate capacitance, about 4 pF, 4 um fingers keep the channel resistance low} 12
sch::newrow

# rail-good detector, a Schmitt trigger on VDD
sch::fet pfet_01v8 MS1P 1 0.15 SENSE VDDP VDD VDD {weak, nearly off once VDDP is above 80% of VDD}
sch::fet nfet_01v8 MS1N 0.84 0.15 SENSE VDDP SENSE_MID VSS {}
sch::fet nfet_01v8 MS1S 0.42 0.5 SENSE_MID VDDP SENSE_FOOT VSS {against MS1F sets the rising trip at 83 to 88% of VDD over the corners}
sch::fet nfet_01v8 MS1F 3 0.15 VDD SENSE SENSE_MID VSS {feedback, holds SENSE_MID up until the trip, then lets go}
sch::fet nfet_01v8 MS1E 1 0.15 SENSE_FOOT HDR VSS VSS {together with MS1K, opens the pull-down once VDDP_OK falls in power-down, so a VDDP resting mid-rail draws no current}
sch::fet nfet_01v8 MS1K 0.42 8 SENSE_FOOT VDDP_OK VSS VSS {keeps the detector live in power-down while VDDP stays high, long channel caps its current}
sch::fet pfet_01v8 MS2P 2 0.15 VDDP_OK SENSE VDD VDD {}
sch::fet nfet_01v8 MS2N 0.42 0.15 VDDP_OK SENSE VSS VSS {}

sch::write [lindex $argv 0]
