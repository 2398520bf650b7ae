// ------------------------------------------------------------
// seq.sv : wake-up sequencer with asynchronous power-down clear
// ------------------------------------------------------------
// PD high clears every flop at once, with or without a clock. PD's fall
// passes a two-flop reset synchroniser; EN_BIAS rises as it releases and
// the later outputs follow N1, N2, N3 and N4 clocks after EN_BIAS.
// At 32 MHz and the default counts: EN_BIAS 1 to 2 clocks after PD falls,
// EN_VCO +62.5 ns, EN_MIX +187.5 ns, READY +312.5 ns (at most 12 clocks),
// READY_BB +1.5 us.

module seq #(
    parameter int N1 = 2,   // EN_VCO: gate bias settling under way
    parameter int N2 = 6,   // EN_MIX: 187.5 ns, QVCO started
    parameter int N3 = 10,  // READY: bias settled (200 ns) with margin
    parameter int N4 = 48   // READY_BB: 1.5 us, filters settled (0.6 us estimate) with margin
) (
    input  logic clk,
    input  logic pd,
    output logic en_bias,
    output logic en_vco,
    output logic en_mix,
    output logic ready,
    output logic ready_bb
);

    // counter wide enough for N4
    localparam int WIDTH = $clog2(N4 + 1);

    // counts must rise strictly
    if (!(N1 >= 1 && N1 < N2 && N2 < N3 && N3 < N4)) begin : bad_counts
        $error("seq: need 1 <= N1 < N2 < N3 < N4");
    end

    logic             sync_first;
    logic             sync_second;
    logic [WIDTH-1:0] count;

    // reset synchroniser
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // clocks since EN_BIAS, saturating at N4
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            count <= '0;
        end else if (sync_second && count != WIDTH'(N4)) begin
            count <= count + 1'b1;
        end
    end

    // EN_BIAS is the synchroniser's output flop
    assign en_bias = sync_second;

    // registered enables, set once and held until PD
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            en_vco   <= 1'b0;
            en_mix   <= 1'b0;
            ready    <= 1'b0;
            ready_bb <= 1'b0;
        end else begin
            if (sync_second && count == WIDTH'(N1 - 1)) en_vco   <= 1'b1;
            if (sync_second && count == WIDTH'(N2 - 1)) en_mix   <= 1'b1;
            if (sync_second && count == WIDTH'(N3 - 1)) ready    <= 1'b1;
            if (sync_second && count == WIDTH'(N4 - 1)) ready_bb <= 1'b1;
        end
    end

endmodule
