set tracks {
    {x1 b x2b}
    -
    {x2 a}
    -
    {rst}
    -
    {x1b}
    -
    {rstb}
    -
    {wide vdd}
    {wide vss}
    {ref fb o1 up gm3 ns1 icp1 gt3 sux vbp stn}
    {o2 up_b sd3 pump_en spm stp fp1}
    {q ds1 dn pm tp tn}
    {qb ds2 dn_b sm3 en_b gt2 ol}
    {early cal cpout}
    {dl1 du fp2}
    {dl2 vdum}
    {dd e1 gt1 fn1}
    {gm2 e3 gt0 fn2}
    {iref}
    {sr gm0 e1_b su0}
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
