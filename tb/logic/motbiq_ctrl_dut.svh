// Decoder under test, with its pins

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

    motbiq_ctrl dut (.pd, .fsel, .qsel, .trim, .en, .tr, .q, .w1, .w2, .w3);
