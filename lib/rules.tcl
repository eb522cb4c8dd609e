namespace eval kurfold::rules {
    namespace export rule rulename
    variable table

    # Values in nm. Names follow the SG13G2 layout rule document as its KLayout deck reports them.
    array set table {
        grid            {5     Grid}
        act_width       {150   Act.a}
        act_space       {210   Act.b}
        act_extension   {230   Act.c}
        gate_length     {130   Gat.a1}
        poly_width      {130   Gat.a}
        poly_space      {180   Gat.b}
        poly_act_space  {70    Gat.d}
        poly_endcap     {180   Gat.c}
        cont_size       {160   Cnt.a}
        cont_space      {180   Cnt.b}
        act_enc_cont    {70    Cnt.c}
        poly_enc_cont   {70    Cnt.d}
        pcont_act_space {140   Cnt.e}
        cont_gate_space {110   Cnt.f}
        m1_width        {160   M1.a}
        m1_space        {180   M1.b}
        m1_wide_space   {220   M1.e}
        m1_endcap_cont  {50    M1.c1}
        via1_size       {190   V1.a}
        via1_space      {220   V1.b}
        m1_enc_via1     {10    V1.c}
        m1_endcap_via1  {50    V1.c1}
        mn_width        {200   Mn.a}
        mn_space        {210   Mn.b}
        mn_wide_space   {240   Mn.e}
        vian_size       {190   Vn.a}
        mn_enc_vian     {5     Vn.c}
        mn_endcap_vian  {50    M2.c1}
        nwell_width     {620   NW.a}
        nwell_enc_pact  {310   NW.c}
        nwell_space_nact {310  NW.d}
        nwell_enc_ntie  {240   NW.e}
        nwell_space_ptie {240  NW.f}
        psd_space_ngate {300   pSD.j}
        psd_enc_pgate   {300   pSD.i}
        latchup_tie     {20000 LU.a}
        latchup_substrate {20000 LU.b}
    }

    # Not a layout rule: the kit's MOS models are fitted up to this length.
    set table(model_length) {10000 {model range}}

    proc rule {name} {
        variable table
        return [lindex $table($name) 0]
    }

    proc rulename {name} {
        variable table
        return [lindex $table($name) 1]
    }
}
