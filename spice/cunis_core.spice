.subckt cunis_core vdd vss ibias vref sum out trim5 trim4 trim3 trim2 trim1 trim0 cal_en

Xbias vdd vss ibias vbp vcp vcn cunis_bias
Xtrim_ref vdd vss vref ibias vbp vcp vcn vdac cunis_trim_ref
Xota vdd vss vref sum out fold_p fold_n ibias vbp vcp vcn cunis_ota
Xdac vdd vss fold_p fold_n trim5 trim4 trim3 trim2 trim1 trim0 cal_en vdac vcn cunis_trim_dac


.ends
