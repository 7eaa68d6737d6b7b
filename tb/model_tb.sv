// Converter frequency and cell current of the model with WE1 on the readout, for the
// model bench and the transfer curve

`timescale 1ns / 1fs

module model_tb;

    logic fout;
    real  edges [0:4];
    int   count = 0;

    logic on = 1'b0;

    channel_model model (
        .sel(3'b001), .hold(3'b110), .park(1'b0), .on(on), .run(on), .sink(1'b0),
        .fout(fout)
    );

    // from the operating point, as the transistor benches start
    initial begin
        #1;
        on = 1'b1;
        model.settle();
    end

    // the period from the second to the fourth edge, as the transistor benches take it
    always @(posedge fout) begin
        if (count <= 4) edges[count] = $realtime * 1.0e-9;
        count++;
        if (count == 5) begin
            $display("cell_a = %.9e", model.vdl[1] / model.rw[1]);
            $display("f_model_hz = %.9e", 2.0 / (edges[3] - edges[1]));
            $finish;
        end
    end

    // five periods of the slowest current the curve asks for
    initial begin
        #(100.0e9);
        $display("model_tb: fewer than five converter periods in 100 s");
        $fatal(1);
    end

endmodule
