// motbiq decoder reset test

`timescale 1ns/10ps

module motbiq_ctrl_reset_tb;

    logic       pd;
    logic [2:0] fsel;
    logic [2:0] qsel;
    logic [5:0] trim;
    wire        en;
    wire  [5:0] tr;
    wire  [2:0] q;
    wire  [1:0] w1;
    wire  [1:0] w2;
    wire        w3;
    logic [14:0] seen;
    int unknown;

    motbiq_ctrl dut (.pd, .fsel, .qsel, .trim, .en, .tr, .q, .w1, .w2, .w3);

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
