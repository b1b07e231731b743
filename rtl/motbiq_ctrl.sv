// motbiq decoder

module motbiq_ctrl (
    input  logic       pd,
    input  logic [2:0] fsel,
    input  logic [2:0] qsel,
    input  logic [5:0] trim,
    output logic       en,
    output logic [5:0] tr,
    output logic [2:0] q,
    output logic [1:0] w1,
    output logic [1:0] w2,
    output logic       w3
);

    localparam logic [1:0] W0 = 2'b00;
    localparam logic [1:0] W1 = 2'b01;
    localparam logic [1:0] W2 = 2'b11;

    logic [2:0] q_set;
    logic [1:0] w_lphp;
    logic [1:0] w1_set;
    logic [1:0] w2_set;
    logic       w3_set;

    // Map qsel 0 to Q 1
    assign q_set  = (qsel == 3'd0) ? 3'd1 : qsel;
    assign w_lphp = (q_set == 3'd1) ? W1 : W2;

    // Decode the function
    always_comb begin
        unique case (fsel)
            3'b000:  {w1_set, w2_set, w3_set} = {W0, w_lphp, 1'b0};
            3'b001:  {w1_set, w2_set, w3_set} = {W1, w_lphp, 1'b1};
            3'b010:  {w1_set, w2_set, w3_set} = {W1, W0, 1'b0};
            3'b011:  {w1_set, w2_set, w3_set} = {W1, W0, 1'b1};
            3'b100:  {w1_set, w2_set, w3_set} = {W2, W0, 1'b1};
            default: {w1_set, w2_set, w3_set} = {W0, W0, 1'b0};
        endcase
    end

    // Force the off state in power-down
    assign en = ~pd;
    assign tr = pd ? 6'd0 : trim;
    assign q  = pd ? 3'd0 : q_set;
    assign w1 = pd ? W0 : w1_set;
    assign w2 = pd ? W0 : w2_set;
    assign w3 = pd ? 1'b0 : w3_set;

endmodule
