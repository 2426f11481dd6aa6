sg13rf::generate device_rows rows_bias -rows {
    {{mos hv_pmos 10 2 2 BIAS BIAS VCC VCC} {mos hv_pmos 10 2 2 OUT BIAS VCC VCC} {rppd 0.5 10 BIAS MID} {rppd 0.5 9.73 REF MID 1}}
    {{npn REF REF VSS} {npn REF REF VSS} {mos hv_nmos 2 1 1 OUT REF VSS} {mos lv_nmos 2 2 1 OUT2 REF VSS}}
} -ring 1 -ports {VCC VSS OUT OUT2}
