* Doolga gain word drivers

* word_a until t_switch, then word_b, each bit through the harness's 50 Ohm
Vg7 g7_s 0 pwl(0 {vddd*(floor(word_a/128)-2*floor(word_a/256))} {t_switch} {vddd*(floor(word_a/128)-2*floor(word_a/256))} {t_switch+1n} {vddd*(floor(word_b/128)-2*floor(word_b/256))})
Vg6 g6_s 0 pwl(0 {vddd*(floor(word_a/64)-2*floor(word_a/128))} {t_switch} {vddd*(floor(word_a/64)-2*floor(word_a/128))} {t_switch+1n} {vddd*(floor(word_b/64)-2*floor(word_b/128))})
Vg5 g5_s 0 pwl(0 {vddd*(floor(word_a/32)-2*floor(word_a/64))} {t_switch} {vddd*(floor(word_a/32)-2*floor(word_a/64))} {t_switch+1n} {vddd*(floor(word_b/32)-2*floor(word_b/64))})
Vg4 g4_s 0 pwl(0 {vddd*(floor(word_a/16)-2*floor(word_a/32))} {t_switch} {vddd*(floor(word_a/16)-2*floor(word_a/32))} {t_switch+1n} {vddd*(floor(word_b/16)-2*floor(word_b/32))})
Vg3 g3_s 0 pwl(0 {vddd*(floor(word_a/8)-2*floor(word_a/16))} {t_switch} {vddd*(floor(word_a/8)-2*floor(word_a/16))} {t_switch+1n} {vddd*(floor(word_b/8)-2*floor(word_b/16))})
Vg2 g2_s 0 pwl(0 {vddd*(floor(word_a/4)-2*floor(word_a/8))} {t_switch} {vddd*(floor(word_a/4)-2*floor(word_a/8))} {t_switch+1n} {vddd*(floor(word_b/4)-2*floor(word_b/8))})
Vg1 g1_s 0 pwl(0 {vddd*(floor(word_a/2)-2*floor(word_a/4))} {t_switch} {vddd*(floor(word_a/2)-2*floor(word_a/4))} {t_switch+1n} {vddd*(floor(word_b/2)-2*floor(word_b/4))})
Vg0 g0_s 0 pwl(0 {vddd*(floor(word_a/1)-2*floor(word_a/2))} {t_switch} {vddd*(floor(word_a/1)-2*floor(word_a/2))} {t_switch+1n} {vddd*(floor(word_b/1)-2*floor(word_b/2))})
