// motbiq decoder testbench

`timescale 1ns/10ps

module motbiq_ctrl_tb;

    localparam int CODES = 1 << 13;
    localparam int SHOWN = 8;

    `include "motbiq_ctrl_dut.svh"

    // Weights drive their copies as a thermometer code
    function automatic logic [1:0] thermometer(int weight);
        return (weight == 0) ? 2'b00 : (weight == 1) ? 2'b01 : 2'b11;
    endfunction

    // Expected outputs from the function and Q tables, {en, tr, q, w1, w2, w3}
    function automatic logic [14:0] expected(logic down, logic [2:0] f, logic [2:0] qs, logic [5:0] t);
        int setting, w, weight1, weight2, weight3;
        if (down)
            return '0;
        setting = (qs == 0) ? 1 : qs;
        w = (setting == 1) ? 1 : 2;
        case (f)
            3'd0:    begin weight1 = 0; weight2 = w; weight3 = 0; end  // LP
            3'd1:    begin weight1 = 1; weight2 = w; weight3 = 1; end  // HP
            3'd2:    begin weight1 = 1; weight2 = 0; weight3 = 0; end  // BP
            3'd3:    begin weight1 = 1; weight2 = 0; weight3 = 1; end  // BR
            3'd4:    begin weight1 = 2; weight2 = 0; weight3 = 1; end  // AP
            default: begin weight1 = 0; weight2 = 0; weight3 = 0; end  // off
        endcase
        return {1'b1, t, 3'(setting), thermometer(weight1), thermometer(weight2), weight3[0]};
    endfunction

    int failures = 0;
    int unknown = 0;
    int checked = 0;
    logic [14:0] seen;
    logic [14:0] want;

    initial begin
        $display("logic: driving %0d input codes through the gate netlist", CODES);
        for (int code = 0; code < CODES; code++) begin
            {pd, fsel, qsel, trim} = 13'(code);
            #10;
            seen = {en, tr, q, w1, w2, w3};
            want = expected(pd, fsel, qsel, trim);
            if ($isunknown(seen))
                unknown++;
            if (seen !== want) begin
                if (failures < SHOWN)
                    $display("logic: pd=%b fsel=%b qsel=%b trim=%b gave %b, expected %b",
                             pd, fsel, qsel, trim, seen, want);
                failures++;
            end
            checked++;
        end
        $display("codes = %0d", checked);
        $display("unknown_codes = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
