// mendac output model

`include "disciplines.vams"

// Share of a cell steered to out: high line, and en_a high
`define ON(line) (0.5 * (1.0 + tanh((V(line, vssa) - vline) / vswing)) * awake)

module mendac(vdda, vssa, out, en_a, th1, th2, th3, th4, th5, th6, th7, th8, th9, th10, th11, th12, th13,
              th14, th15, b0, b1, b2, b3);

    inout vdda, vssa, out;
    input en_a, th1, th2, th3, th4, th5, th6, th7, th8, th9, th10, th11, th12, th13, th14, th15, b0, b1, b2, b3;
    electrical vdda, vssa, out, en_a, th1, th2, th3, th4, th5, th6, th7, th8, th9, th10, th11, th12, th13,
               th14, th15, b0, b1, b2, b3;

    // cell currents at out = vref
    parameter real i_th1  = 3.2e-6 from [0:inf);
    parameter real i_th2  = 3.2e-6 from [0:inf);
    parameter real i_th3  = 3.2e-6 from [0:inf);
    parameter real i_th4  = 3.2e-6 from [0:inf);
    parameter real i_th5  = 3.2e-6 from [0:inf);
    parameter real i_th6  = 3.2e-6 from [0:inf);
    parameter real i_th7  = 3.2e-6 from [0:inf);
    parameter real i_th8  = 3.2e-6 from [0:inf);
    parameter real i_th9  = 3.2e-6 from [0:inf);
    parameter real i_th10 = 3.2e-6 from [0:inf);
    parameter real i_th11 = 3.2e-6 from [0:inf);
    parameter real i_th12 = 3.2e-6 from [0:inf);
    parameter real i_th13 = 3.2e-6 from [0:inf);
    parameter real i_th14 = 3.2e-6 from [0:inf);
    parameter real i_th15 = 3.2e-6 from [0:inf);
    parameter real i_b3   = 1.6e-6 from [0:inf);
    parameter real i_b2   = 0.8e-6 from [0:inf);
    parameter real i_b1   = 0.4e-6 from [0:inf);
    parameter real i_b0   = 0.2e-6 from [0:inf);
    parameter real i_spare = 0.2e-6 from [0:inf);

    // output conductance at code 255, the output current with every cell in dump, and the voltage of the cell currents
    parameter real gout  = 3.6e-9 from [0:inf);
    parameter real izero = 0.0;
    parameter real vref  = 0.8;

    // line threshold and swing of the smooth steering
    parameter real vline  = 0.9 from (0:inf);
    parameter real vswing = 0.05 from (0:inf);

    real awake, ifull, ion, ioff;

    analog begin
        awake = 0.5 * (1.0 + tanh((V(en_a, vssa) - vline) / vswing));

        ifull = i_th1 + i_th2 + i_th3 + i_th4 + i_th5 + i_th6 + i_th7 + i_th8 + i_th9 + i_th10 + i_th11 + i_th12
                + i_th13 + i_th14 + i_th15 + i_b3 + i_b2 + i_b1 + i_b0;

        ion = `ON(th1) * i_th1 + `ON(th2) * i_th2 + `ON(th3) * i_th3 + `ON(th4) * i_th4 + `ON(th5) * i_th5
              + `ON(th6) * i_th6 + `ON(th7) * i_th7 + `ON(th8) * i_th8 + `ON(th9) * i_th9
              + `ON(th10) * i_th10 + `ON(th11) * i_th11 + `ON(th12) * i_th12 + `ON(th13) * i_th13
              + `ON(th14) * i_th14 + `ON(th15) * i_th15
              + `ON(b3) * i_b3 + `ON(b2) * i_b2 + `ON(b1) * i_b1 + `ON(b0) * i_b0;
        ioff = ifull - ion;

        // Share the output conductance among the cells that are on, in proportion to their current. The current
        // falls as out rises, so gout is positive.
        I(vdda, out) <+ izero + ion * (1.0 - gout / ifull * (V(out, vssa) - vref));
        I(vdda, vssa) <+ ioff + i_spare;
    end

endmodule
