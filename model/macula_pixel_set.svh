// Parameters of a model pixel from values[0 .. 41]:
//   q_fc t_dead_ns i_dark_na i_leak_na i_ref_na q_pd_fc i_pd_start_na q_code_fc t_fire_ns i_fire_na
//   gain[0] .. gain[31]
`define MACULA_SET(PIXEL) \
    begin \
        PIXEL.q_fc          = values[0]; \
        PIXEL.t_dead_ns     = values[1]; \
        PIXEL.i_dark_na     = values[2]; \
        PIXEL.i_leak_na     = values[3]; \
        PIXEL.i_ref_na      = values[4]; \
        PIXEL.q_pd_fc       = values[5]; \
        PIXEL.i_pd_start_na = values[6]; \
        PIXEL.q_code_fc     = values[7]; \
        PIXEL.t_fire_ns     = values[8]; \
        PIXEL.i_fire_na     = values[9]; \
        for (int c = 0; c < 32; c++) \
            PIXEL.gain[c] = values[10 + c]; \
    end
