// ----------------------------------------------------------------------------
// seabias_sar.sv  successive-approximation trim search
// ----------------------------------------------------------------------------

module seabias_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    input  logic       icalen,
    output logic [5:0] code,
    output logic       half,
    output logic       strobe,
    output logic       done,
    output logic       sat,
    output logic       cmp_pd,
    output logic       ical_on
);

    // DONE rises on the 31st CLK edge after RST_N rises, which is 2 release
    // edges, an 8-cycle wait, six 3-cycle trials and the 3-cycle check.
    localparam logic [5:0] MIDSCALE  = 6'b100000;
    localparam logic [5:0] CODE_MAX  = 6'd63;
    localparam logic [5:0] CODE_MIN  = 6'd0;
    localparam logic [2:0] WAIT_LAST = 3'd7;
    localparam logic [2:0] FIRE      = 3'd1;
    localparam logic [2:0] DECIDE    = 3'd2;

    typedef enum logic [1:0] {
        WAIT,
        TRIAL,
        CHECK
    } state_t;

    state_t     state;
    logic [2:0] count;         // wait cycle or trial phase
    logic [5:0] trial;
    logic [1:0] reset_sync;
    logic [1:0] restart_sync;
    logic       search_rst_n;
    logic       restart_set;
    logic       restart;
    logic       strobe_clear;
    logic       strobe_next;

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign search_rst_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Restart flag
    // ------------------------------------------------------------------------

    // The flag is set without a clock, so a PD pulse between edges or with
    // CLK stopped is never lost. It holds the search for two edges after PD
    // falls.
    assign restart_set = pd | ~rst_n;

    always_ff @(posedge clk or posedge restart_set) begin
        if (restart_set) restart_sync <= 2'b11;
        else             restart_sync <= {restart_sync[0], 1'b0};
    end

    assign restart = restart_sync[1];

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            state <= WAIT;
            count <= '0;
            trial <= MIDSCALE;
            code  <= MIDSCALE;
            half  <= 1'b0;
            done  <= 1'b0;
            sat   <= 1'b0;
        end else if (restart && !done) begin
            state <= WAIT;
            count <= '0;
            trial <= MIDSCALE;
            code  <= MIDSCALE;
            half  <= 1'b0;
            sat   <= 1'b0;
        end else if (!done) begin
            case (state)
                WAIT: begin
                    count <= count + 3'd1;
                    if (count == WAIT_LAST) begin
                        state <= TRIAL;
                        count <= '0;
                    end
                end

                TRIAL: begin
                    count <= count + 3'd1;
                    if (count == DECIDE) begin
                        code  <= (cmp ? code & ~trial : code) | (trial >> 1);
                        trial <= trial >> 1;
                        count <= '0;
                        if (trial[0]) begin
                            state <= CHECK;
                            half  <= 1'b1;
                        end
                    end
                end

                CHECK: begin
                    if (count != DECIDE) begin
                        count <= count + 3'd1;
                    end else begin
                        done <= 1'b1;
                        sat  <= (code == CODE_MAX && !cmp) || (code == CODE_MIN && cmp);
                    end
                end

                default: state <= WAIT;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Strobe
    // ------------------------------------------------------------------------

    assign strobe_clear = pd | ~search_rst_n;
    assign strobe_next  = state != WAIT && count == FIRE && !done && !restart;

    always_ff @(posedge clk or posedge strobe_clear) begin
        if (strobe_clear) strobe <= 1'b0;
        else              strobe <= strobe_next;
    end

    // ------------------------------------------------------------------------
    // Comparator and ICAL gating
    // ------------------------------------------------------------------------

    // The comparator gate takes the restart flag rather than pd itself. The
    // flag is high through PD, RST_N low and the two release edges, so the
    // gate stays known with PD undriven in reset. The two flops never move
    // apart on a clock edge, and when RST_N falls after DONE the flag is set
    // one flop stage ahead of the clear of DONE.
    assign cmp_pd  = done | restart;
    assign ical_on = icalen | ~done;

endmodule
