// The model with its raw bits, code and valid; the including bench declares vinp, vinn, vrp, vrn, clk and rst_n.
logic b1h, b1l, b2h, b2l, b3h, b3l, b4h, b4l, b5h, b5l, b6h, b6l, b7h, b7l, b8;
logic [7:0] code;
logic valid;

kremono_model dut (
    .VINP(vinp), .VINN(vinn), .VRP(vrp), .VRN(vrn), .IBIAS(20.0e-6), .CLK(clk), .VDD(1.2), .VSS(0.0),
    .rst_n, .B1H(b1h), .B1L(b1l), .B2H(b2h), .B2L(b2l), .B3H(b3h), .B3L(b3l), .B4H(b4h), .B4L(b4l),
    .B5H(b5h), .B5L(b5l), .B6H(b6h), .B6L(b6l), .B7H(b7h), .B7L(b7l), .B8(b8), .code, .valid
);
