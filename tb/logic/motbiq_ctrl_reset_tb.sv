// motbiq decoder reset test

`timescale 1ns/10ps

module motbiq_ctrl_reset_tb;

    `include "motbiq_ctrl_dut.svh"

    logic [14:0] seen;
    int unknown;

    initial begin
        // Power up with every input unknown
        {pd, fsel, qsel, trim} = 'x;
        #10;
        seen = {en, tr, q, w1, w2, w3};
        $display("reset: outputs before pd %b", seen);

        // Assert pd alone; every output must settle to its off level
        pd = 1'b1;
        #10;
        seen = {en, tr, q, w1, w2, w3};
        $display("reset: outputs with pd %b", seen);
        unknown = 0;
        foreach (seen[bit_index])
            if ($isunknown(seen[bit_index]))
                unknown++;
        $display("unknown_outputs = %0d", unknown);
        $display("nonzero_outputs = %0d", $countones(seen));
        $finish;
    end

endmodule
