// ----------------------------------------------------------------------------
// sar_reset.sv  Icarus reset test of the SAR logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_reset;

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // Every case has its own instance, so each starts from the all-X state.
    // The stopped clocks take their level at declaration, which is no edge.
    localparam int  CASES  = 6;
    localparam real PERIOD = 1000.0;

    localparam int PD_FIRST_CLOCK_LOW  = 0;
    localparam int PD_FIRST_CLOCK_HIGH = 1;
    localparam int PD_FIRST_CLOCK_X    = 2;
    localparam int RESET_FIRST_PD_HIGH = 3;
    localparam int CLOCK_RUNNING       = 4;
    localparam int CLOCK_RUNNING_PD    = 5;

    function automatic string case_name(input int index);
        case (index)
            PD_FIRST_CLOCK_LOW:  return "PD high, then RST_N, CLK held low";
            PD_FIRST_CLOCK_HIGH: return "PD high, then RST_N, CLK held high";
            PD_FIRST_CLOCK_X:    return "PD high, then RST_N, CLK never driven";
            RESET_FIRST_PD_HIGH: return "RST_N, then PD high, CLK held low";
            CLOCK_RUNNING:       return "PD low, CLK running";
            CLOCK_RUNNING_PD:    return "PD high, CLK running";
            default:             return "unknown case";
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Instances
    // ------------------------------------------------------------------------

    logic [CASES-1:0]       clk = 6'b00_0x10;
    logic [CASES-1:0]       rst_n;
    logic [CASES-1:0]       pd;
    logic [CASES-1:0]       cmp;
    logic [CASES-1:0]       icalen;
    wire  [CASES-1:0][11:0] outputs;

    for (genvar index = 0; index < CASES; index++) begin : instance_of
        seabias_sar sar (
            .clk     (clk[index]),
            .rst_n   (rst_n[index]),
            .pd      (pd[index]),
            .cmp     (cmp[index]),
            .icalen  (icalen[index]),
            .code    (outputs[index][5:0]),
            .half    (outputs[index][6]),
            .strobe  (outputs[index][7]),
            .done    (outputs[index][8]),
            .sat     (outputs[index][9]),
            .cmp_pd  (outputs[index][10]),
            .ical_on (outputs[index][11])
        );
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    always begin
        #(PERIOD / 2);
        clk[CLOCK_RUNNING]    = ~clk[CLOCK_RUNNING];
        clk[CLOCK_RUNNING_PD] = ~clk[CLOCK_RUNNING_PD];
    end

    // CMP stays unknown until the first strobe, so the search must not read it
    // before then. The latch trips above code 41.
    always @(posedge outputs[CLOCK_RUNNING][7])
        #20 cmp[CLOCK_RUNNING] = outputs[CLOCK_RUNNING][5:0] + 0.5 * outputs[CLOCK_RUNNING][6] > 41.25;

    // The running clock rises at 500 ns + k us, and RST_N falls after three of
    // its edges with unknown state. ICALEN is low on the search that reaches
    // DONE, where ICAL_ON then depends on DONE alone.
    initial begin
        #130;
        icalen                  = 6'b10_1010;
        pd[PD_FIRST_CLOCK_LOW]  = 1'b1;
        pd[PD_FIRST_CLOCK_HIGH] = 1'b1;
        pd[PD_FIRST_CLOCK_X]    = 1'b1;
        pd[CLOCK_RUNNING]       = 1'b0;
        pd[CLOCK_RUNNING_PD]    = 1'b1;
        #170;
        rst_n[PD_FIRST_CLOCK_LOW]  = 1'b0;
        rst_n[PD_FIRST_CLOCK_HIGH] = 1'b0;
        rst_n[PD_FIRST_CLOCK_X]    = 1'b0;
        rst_n[RESET_FIRST_PD_HIGH] = 1'b0;
        #250 pd[RESET_FIRST_PD_HIGH] = 1'b1;
        #2730;
        rst_n[CLOCK_RUNNING]    = 1'b0;
        rst_n[CLOCK_RUNNING_PD] = 1'b0;
    end

    // Every instance releases RST_N at 8.27 us, and the stopped clocks never move.
    initial begin
        #8270;
        rst_n = '1;
    end

    // ------------------------------------------------------------------------
    // Samples
    // ------------------------------------------------------------------------

    int unknown_outputs = 0;
    int samples         = 0;

    function automatic void sample(input int index, input string moment);
        int unknown;
        unknown = $countbits(outputs[index], 1'bx, 1'bz);
        samples++;
        unknown_outputs += unknown;
        if (unknown != 0)
            $display("unknown %0d bits, %s, %s: ical_on cmp_pd sat done strobe half code = %b", unknown,
                     case_name(index), moment, outputs[index]);
    endfunction

    // The limit is in simulated time, so a hung run ends without a summary.
    longint time_limit = 1_000_000;    // ns

    initial begin
        void'($value$plusargs("time_limit=%d", time_limit));
        #(time_limit * 1.0);
        $display("time-out at %0.3f us, test stopped", $realtime / 1000.0);
        $finish;
    end

    initial begin
        // stopped clocks, in reset
        #350;
        for (int index = 0; index < CLOCK_RUNNING; index++)
            sample(index, "50 ns after RST_N");
        #400;
        sample(RESET_FIRST_PD_HIGH, "200 ns after PD");

        // running clocks, in reset for three edges
        #2580;
        for (int index = CLOCK_RUNNING; index < CASES; index++)
            sample(index, "50 ns after RST_N");
        #3000;
        for (int index = 0; index < CASES; index++)
            sample(index, "in reset at 6.33 us");

        // after release, through a whole search with PD low
        #2270;
        for (int edge_number = 1; edge_number <= 40; edge_number++) begin
            @(negedge clk[CLOCK_RUNNING]);
            sample(CLOCK_RUNNING, $sformatf("edge %0d after RST_N", edge_number));
        end
        for (int index = 0; index < CASES; index++)
            if (index != CLOCK_RUNNING) sample(index, "after release");

        if (outputs[CLOCK_RUNNING][8] !== 1'b1)
            $display("search with PD low did not finish");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("bench finished");
        $finish;
    end

endmodule
