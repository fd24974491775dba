* VERTEX CLOCK
* The co-simulated decks drive their clock node with a triangle wave from 0 to VDD, whose vertices
* are the source's breakpoints. The sequencer's clock rises where the wave reaches 99% of VDD and
* falls where it reaches 1%, at the vertices themselves, so its edges fall on time points that the
* source places and the analog steps between edges stay long. A pulse through a bridge at VDD/2
* was seen only at the first accepted point past its edge, and its four breakpoints a tick cut the
* step after each tenfold (doc/notes.md, Vertex clock). Each deck wires these models as
*   Atop [clock] [top_d] vertex_top          (1 at the peak)
*   Abottom [clock] [bottom_d] vertex_bottom (0 at the trough)
*   Anot bottom_d reset_d vertex_not
*   Aone enable_d vertex_one
*   Alatch top_d reset_d enable_d NULL NULL clock_d clock_n_d vertex_latch
.model vertex_top adc_bridge in_low={0.99*vdd} in_high={0.99*vdd} rise_delay=1p fall_delay=1p
.model vertex_bottom adc_bridge in_low={0.01*vdd} in_high={0.01*vdd} rise_delay=1p fall_delay=1p
.model vertex_not d_inverter rise_delay=1e-13 fall_delay=1e-13
.model vertex_one d_pullup
.model vertex_latch d_srlatch sr_delay=1e-13 enable_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13 ic=0
