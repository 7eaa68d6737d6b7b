// The sequencer around the channel model, as they are joined in the macro. A bench that
// includes this declares clk, rst_n, pd_req, chan, scan, gate_log2, settle and settle_unit.

    wire  [2:0]  sel, hold;
    wire         park, on, run, sink;
    logic [23:0] cycles;
    logic [1:0]  result_chan;
    logic        valid, busy, timeout, overrange;
    wire         fout;

    sequencer dut (
        .clk, .rst_n, .pd_req, .chan, .scan, .gate_log2, .settle, .settle_unit,
        .fpulse(fout), .sel, .hold, .park, .on, .run, .sink,
        .cycles, .result_chan, .valid, .busy, .timeout, .overrange
    );

    channel_model model (.sel, .hold, .park, .on, .run, .sink, .fout);
