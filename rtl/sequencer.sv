// The sequencer selects one of three working electrodes, wakes and powers down the
// analog channel, and measures the converter by counting clk cycles over 2^gate_log2
// converter periods. Every channel change is break-before-make at each electrode, and
// after a change or a wake valid stays low for the programmed settle time of settle units
// of 64 x 16^settle_unit clk cycles, with the converter in reset and the readout sink on.

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd_req,
    input  logic [1:0]  chan,
    input  logic        scan,
    input  logic [3:0]  gate_log2,
    input  logic [7:0]  settle,
    input  logic [1:0]  settle_unit,
    input  logic        fpulse,
    output logic [2:0]  sel,
    output logic [2:0]  hold,
    output logic        park,
    output logic        on,
    output logic        run,
    output logic        sink,
    output logic [23:0] cycles,
    output logic [1:0]  result_chan,
    output logic        valid,
    output logic        busy,
    output logic        timeout,
    output logic        overrange
);

    localparam int WAKE_CYCLES = 16;
    localparam logic [23:0] CYCLES_MAX = 24'hffffff;

    typedef enum logic [3:0] {
        OFF,
        WAKE_BIAS,
        WAKE_CLOSE,
        WAKE_PARK,
        CHANGE_HOLD,
        CHANGE_SELECT,
        CHANGE_RELEASE,
        CHANGE_PARK,
        SETTLE,
        MEASURE,
        DOWN_OPEN
    } state_t;

    state_t state;
    logic [1:0]  current;
    logic [1:0]  target;
    logic [25:0] timer;
    logic [23:0] count;
    logic [23:0] idle;
    logic [15:0] periods;
    logic        armed;
    logic        skipped;

    // converter period counter, clocked by the converter pulse
    logic [2:0] gray_fast;
    logic [2:0] binary_fast;

    always_ff @(posedge fpulse or negedge rst_n) begin
        if (!rst_n) begin
            binary_fast <= 3'd0;
            gray_fast   <= 3'd0;
        end else begin
            binary_fast <= binary_fast + 3'd1;
            gray_fast   <= (binary_fast + 3'd1) ^ ((binary_fast + 3'd1) >> 1);
        end
    end

    // two-stage synchroniser into clk
    logic [2:0] gray_meta;
    logic [2:0] gray_sync;
    logic [2:0] binary_last;
    logic [2:0] binary_now;
    logic [2:0] steps;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= 3'd0;
            gray_sync <= 3'd0;
        end else begin
            gray_meta <= gray_fast;
            gray_sync <= gray_meta;
        end
    end

    assign binary_now = {gray_sync[2], ^gray_sync[2:1], ^gray_sync};
    assign steps = binary_now - binary_last;

    function automatic logic [1:0] next_channel(input logic [1:0] channel);
        return (channel == 2'd2) ? 2'd0 : channel + 2'd1;
    endfunction

    function automatic logic [2:0] onehot(input logic [1:0] channel);
        return 3'b001 << channel;
    endfunction

    // the requested channel, with 3 read as 0
    logic [1:0] requested;
    assign requested = (chan == 2'd3) ? 2'd0 : chan;

    logic [15:0] gate_periods;
    assign gate_periods = 16'd1 << gate_log2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= OFF;
            current     <= 2'd0;
            target      <= 2'd0;
            timer       <= '0;
            sel         <= 3'b000;
            hold        <= 3'b000;
            park        <= 1'b0;
            on          <= 1'b0;
            run         <= 1'b0;
            sink        <= 1'b0;
            binary_last <= 3'd0;
            count       <= '0;
            idle        <= '0;
            periods     <= '0;
            armed       <= 1'b0;
            skipped     <= 1'b0;
            cycles      <= '0;
            result_chan <= 2'd0;
            valid       <= 1'b0;
            timeout     <= 1'b0;
            overrange   <= 1'b0;
        end else begin
            binary_last <= binary_now;

            case (state)
                OFF: begin
                    if (!pd_req) begin
                        on      <= 1'b1;
                        park    <= 1'b1;
                        current <= requested;
                        timer   <= '0;
                        state   <= WAKE_BIAS;
                    end
                end

                // bias settles with the park switch holding the readout loop closed
                WAKE_BIAS: begin
                    timer <= timer + 1'b1;
                    if (timer == WAKE_CYCLES - 1) state <= WAKE_CLOSE;
                end

                WAKE_CLOSE: begin
                    hold  <= ~onehot(current);
                    sel   <= onehot(current);
                    state <= WAKE_PARK;
                end

                WAKE_PARK: begin
                    park  <= 1'b0;
                    sink  <= 1'b1;
                    timer <= '0;
                    state <= SETTLE;
                end

                // break-before-make: open Hb, close Fb Sb, open Fa Sa, close Ha
                CHANGE_HOLD: begin
                    hold[target] <= 1'b0;
                    state        <= CHANGE_SELECT;
                end

                CHANGE_SELECT: begin
                    sel[target] <= 1'b1;
                    state       <= CHANGE_RELEASE;
                end

                CHANGE_RELEASE: begin
                    sel[current] <= 1'b0;
                    state        <= CHANGE_PARK;
                end

                CHANGE_PARK: begin
                    hold[current] <= 1'b1;
                    current       <= target;
                    timer         <= '0;
                    state         <= SETTLE;
                end

                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (!scan && requested != current) begin
                        target <= requested;
                        state  <= CHANGE_HOLD;
                    end else if ((timer >> (6 + 4 * settle_unit)) >= settle) begin
                        sink    <= 1'b0;
                        run     <= 1'b1;
                        armed   <= 1'b0;
                        count   <= '0;
                        idle    <= '0;
                        periods <= '0;
                        state   <= MEASURE;
                    end else begin
                        // Reset only once the switches have moved. A reset in the middle of
                        // the switch sequence kicks the mirror while the loop is switched over.
                        run <= 1'b0;
                    end
                end

                // reciprocal count from the first period boundary
                MEASURE: begin
                    if (idle == CYCLES_MAX) begin
                        timeout <= 1'b1;
                        armed   <= 1'b0;
                        idle    <= '0;
                    end else begin
                        idle <= (steps != 3'd0) ? '0 : idle + 1'b1;
                    end

                    if (!armed) begin
                        if (steps != 3'd0) begin
                            armed   <= 1'b1;
                            skipped <= 1'b0;
                            count   <= '0;
                            periods <= '0;
                        end
                    end else begin
                        if (count != CYCLES_MAX) count <= count + 1'b1;
                        if (steps > 3'd3) skipped <= 1'b1;

                        // A saturated count or a Gray step the synchroniser may have
                        // aliased flags this reading alone; the next gate starts clean.
                        if (steps != 3'd0 && periods + steps >= gate_periods) begin
                            cycles      <= (count != CYCLES_MAX) ? count + 1'b1 : count;
                            overrange   <= skipped || steps > 3'd3 || count == CYCLES_MAX;
                            result_chan <= current;
                            valid       <= 1'b1;
                            timeout     <= 1'b0;
                            skipped     <= 1'b0;
                            count       <= '0;
                            periods     <= periods + steps - gate_periods;
                            if (scan) begin
                                target <= next_channel(current);
                                sink   <= 1'b1;
                                state  <= CHANGE_HOLD;
                            end
                        end else begin
                            periods <= periods + steps;
                        end
                    end

                    if (pd_req) begin
                        state <= DOWN_OPEN;
                    end else if (!scan && requested != current) begin
                        target    <= requested;
                        valid     <= 1'b0;
                        overrange <= 1'b0;
                        sink      <= 1'b1;
                        state     <= CHANGE_HOLD;
                    end
                end

                // switches open first, bias goes one cycle later
                DOWN_OPEN: begin
                    on    <= 1'b0;
                    state <= OFF;
                end

                default: state <= OFF;
            endcase

            if (pd_req && state != OFF && state != DOWN_OPEN) begin
                sel   <= 3'b000;
                hold  <= 3'b000;
                park  <= 1'b0;
                run       <= 1'b0;
                sink      <= 1'b0;
                valid     <= 1'b0;
                overrange <= 1'b0;
                state     <= DOWN_OPEN;
            end
        end
    end

    assign busy = (state != MEASURE) && (state != OFF);

endmodule
