// ==============================================================================
// registers.sv  control and status registers on the bus
// ==============================================================================
//
// The bus is sampled on clk_ref4 and timed by its buffered copy pclk. There
// are no wait states. Read data is registered in the setup phase and held
// through the access phase. Unused addresses and bits read 0.
//
//   Address  Name     Bits   Field         Access  Reset  Description
//   -------  -------  -----  ------------  ------  -----  --------------------------------------
//   0x0      CONTROL  0      enable        rw      1      run the sequence, 0 holds RESET
//                     1      standby       rw      0      standby request, ORed with the pin
//                     2      override      rw      0      use manual_band, no search, no steps
//                     7:4    manual_band   rw      1000   band code under override
//   0x1      STATUS   3:0    state         ro      0      sequencer state
//                     7:4    band          ro      1000   band code at the VCO
//                     8      locked        ro      0      locked output
//                     9      cal_fail      ro      0      cal_fail output
//                     10     ref_lost      ro      0      reference lost, as seen on clk_ref4
//   0x2      COUNT    11:0   count         ro      0      feedback count of the last search window
//   0x3      EVENTS   0      ref_lost      w1c     0      the reference stopped
//                     1      lock_lost     w1c     0      lock was lost after locked was asserted
//                     2      research      w1c     0      PRESET and SEARCH ran a second time
//
// State codes: 0 RESET, 1 PRESET, 2 SEARCH, 3 FLL, 4 HANDOVER, 5 LOCKED,
// 6 STANDBY, 7 WAKE, 8 FAIL.

module registers (
    input  logic        clk,
    input  logic        rst_n,

    // Bus
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] prdata,

    // Control
    output logic        enable,
    output logic        standby,
    output logic        override,
    output logic [3:0]  manual_band,

    // Status
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    input  logic        locked,
    input  logic        cal_fail,
    input  logic        ref_lost,
    input  logic [11:0] last_count,
    input  logic        ref_lost_event,
    input  logic        lock_lost_event,
    input  logic        research_event
);

    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] STATUS  = 4'h1;
    localparam logic [3:0] COUNT   = 4'h2;
    localparam logic [3:0] EVENTS  = 4'h3;

    logic [2:0]  events;
    logic        write;
    logic [15:0] read_data;

    assign write = psel && penable && pwrite;

    // Control and event registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b1;
            standby     <= 1'b0;
            override    <= 1'b0;
            manual_band <= 4'b1000;
            events      <= '0;
        end else begin
            if (write && paddr == CONTROL) begin
                enable      <= pwdata[0];
                standby     <= pwdata[1];
                override    <= pwdata[2];
                manual_band <= pwdata[7:4];
            end

            if (write && paddr == EVENTS)
                events <= (events & ~pwdata[2:0]) | {research_event, lock_lost_event, ref_lost_event};
            else
                events <= events | {research_event, lock_lost_event, ref_lost_event};
        end
    end

    // Read data
    always_comb begin
        case (paddr)
            CONTROL: read_data = {8'd0, manual_band, 1'b0, override, standby, enable};
            STATUS:  read_data = {5'd0, ref_lost, cal_fail, locked, band, state};
            COUNT:   read_data = {4'd0, last_count};
            EVENTS:  read_data = {13'd0, events};
            default: read_data = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            prdata <= '0;
        else if (psel && !penable)
            prdata <= read_data;
    end

endmodule
