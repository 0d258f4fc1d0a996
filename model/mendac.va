// mendac output model

`include "disciplines.vams"

// Share of a cell steered to out: high line, and en_a high
`define ON(line) (0.5 * (1.0 + tanh((V(line, vssa) - vline) / vswing)) * awake)

// Value of the range that half_a selects
`define RANGE(full, halved) ((1.0 - half) * (full) + half * (halved))

module mendac(vdda, vssa, out, en_a, half_a, th1, th2, th3, th4, th5, th6, th7, th8, th9, th10, th11, th12,
              th13, th14, th15, b0, b1, b2, b3);

    inout vdda, vssa, out;
    input en_a, half_a, th1, th2, th3, th4, th5, th6, th7, th8, th9, th10, th11, th12, th13, th14, th15,
          b0, b1, b2, b3;
    electrical vdda, vssa, out, en_a, half_a, th1, th2, th3, th4, th5, th6, th7, th8, th9, th10, th11, th12, th13,
               th14, th15, b0, b1, b2, b3;

    // full range: cell currents at out = vref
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

    // full range: output conductance at code 255, and the output current with every cell in dump
    parameter real gout  = 3.6e-9 from [0:inf);
    parameter real izero = 0.0;

    // half range, half_a high: the same cells with half the unit current
    parameter real h_th1  = 1.6e-6 from [0:inf);
    parameter real h_th2  = 1.6e-6 from [0:inf);
    parameter real h_th3  = 1.6e-6 from [0:inf);
    parameter real h_th4  = 1.6e-6 from [0:inf);
    parameter real h_th5  = 1.6e-6 from [0:inf);
    parameter real h_th6  = 1.6e-6 from [0:inf);
    parameter real h_th7  = 1.6e-6 from [0:inf);
    parameter real h_th8  = 1.6e-6 from [0:inf);
    parameter real h_th9  = 1.6e-6 from [0:inf);
    parameter real h_th10 = 1.6e-6 from [0:inf);
    parameter real h_th11 = 1.6e-6 from [0:inf);
    parameter real h_th12 = 1.6e-6 from [0:inf);
    parameter real h_th13 = 1.6e-6 from [0:inf);
    parameter real h_th14 = 1.6e-6 from [0:inf);
    parameter real h_th15 = 1.6e-6 from [0:inf);
    parameter real h_b3   = 0.8e-6 from [0:inf);
    parameter real h_b2   = 0.4e-6 from [0:inf);
    parameter real h_b1   = 0.2e-6 from [0:inf);
    parameter real h_b0   = 0.1e-6 from [0:inf);
    parameter real h_spare = 0.1e-6 from [0:inf);
    parameter real h_gout  = 1.8e-9 from [0:inf);
    parameter real h_izero = 0.0;

    // voltage of the cell currents
    parameter real vref = 0.8;

    // line threshold and swing of the smooth steering
    parameter real vline  = 0.9 from (0:inf);
    parameter real vswing = 0.05 from (0:inf);

    real awake, half, spare, conductance, leak, ifull, ion, ioff;
    real cell_th1, cell_th2, cell_th3, cell_th4, cell_th5, cell_th6, cell_th7, cell_th8, cell_th9, cell_th10,
         cell_th11, cell_th12, cell_th13, cell_th14, cell_th15, cell_b3, cell_b2, cell_b1, cell_b0;

    analog begin
        awake = 0.5 * (1.0 + tanh((V(en_a, vssa) - vline) / vswing));
        half = 0.5 * (1.0 + tanh((V(half_a, vssa) - vline) / vswing));

        // select the range
        cell_th1 = `RANGE(i_th1, h_th1);
        cell_th2 = `RANGE(i_th2, h_th2);
        cell_th3 = `RANGE(i_th3, h_th3);
        cell_th4 = `RANGE(i_th4, h_th4);
        cell_th5 = `RANGE(i_th5, h_th5);
        cell_th6 = `RANGE(i_th6, h_th6);
        cell_th7 = `RANGE(i_th7, h_th7);
        cell_th8 = `RANGE(i_th8, h_th8);
        cell_th9 = `RANGE(i_th9, h_th9);
        cell_th10 = `RANGE(i_th10, h_th10);
        cell_th11 = `RANGE(i_th11, h_th11);
        cell_th12 = `RANGE(i_th12, h_th12);
        cell_th13 = `RANGE(i_th13, h_th13);
        cell_th14 = `RANGE(i_th14, h_th14);
        cell_th15 = `RANGE(i_th15, h_th15);
        cell_b3 = `RANGE(i_b3, h_b3);
        cell_b2 = `RANGE(i_b2, h_b2);
        cell_b1 = `RANGE(i_b1, h_b1);
        cell_b0 = `RANGE(i_b0, h_b0);
        spare = `RANGE(i_spare, h_spare);
        conductance = `RANGE(gout, h_gout);
        leak = `RANGE(izero, h_izero);

        ifull = cell_th1 + cell_th2 + cell_th3 + cell_th4 + cell_th5 + cell_th6 + cell_th7 + cell_th8 + cell_th9
                + cell_th10 + cell_th11 + cell_th12 + cell_th13 + cell_th14 + cell_th15
                + cell_b3 + cell_b2 + cell_b1 + cell_b0;

        ion = `ON(th1) * cell_th1 + `ON(th2) * cell_th2 + `ON(th3) * cell_th3 + `ON(th4) * cell_th4
              + `ON(th5) * cell_th5 + `ON(th6) * cell_th6 + `ON(th7) * cell_th7 + `ON(th8) * cell_th8
              + `ON(th9) * cell_th9 + `ON(th10) * cell_th10 + `ON(th11) * cell_th11 + `ON(th12) * cell_th12
              + `ON(th13) * cell_th13 + `ON(th14) * cell_th14 + `ON(th15) * cell_th15
              + `ON(b3) * cell_b3 + `ON(b2) * cell_b2 + `ON(b1) * cell_b1 + `ON(b0) * cell_b0;
        ioff = ifull - ion;

        // Share the output conductance among the cells that are on, in proportion to their current. The current
        // falls as out rises, so gout is positive.
        I(vdda, out) <+ leak + ion * (1.0 - conductance / ifull * (V(out, vssa) - vref));
        I(vdda, vssa) <+ ioff + spare;
    end

endmodule
