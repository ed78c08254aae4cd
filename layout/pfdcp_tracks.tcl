set tracks {
    {x1 b x2b}
    -
    {x2 a dl1}
    -
    {rst dl2}
    -
    {x1b}
    -
    {rstb up}
    -
    {up_b}
    -
    {dn}
    -
    {dn_b}
    -
    {wide vdd}
    {wide vss}
    {ref fb o1 ds1 upg gm3 ns1 icp1 gt3 sux vbp stn son}
    {o2 ds2 u1 sd3 pump_en spm stp fp1}
    {q cal d1 pm tp tn}
    {qb dng sm3 en_b gt2 ol}
    {early gm2 e3 gt1 fp2}
    {x1e iref}
    {x2e sr gm0 e1 gt0 bo}
    {cpout}
    {du fn1}
    {vdum}
    {dd e1_b su0 fn2}
    {gm1 e2}
    {sd1 e2_b}
    {e3_b}
    {icp0}
    {icp2}
    {trim3}
    {t3_b}
    {trim2}
    {t2_b}
    {trim1}
    {t1_b}
    {trim0}
    {t0_b}
}
