// Real-number model of the Bogsel core: timing chain, decoder, array, column
// periphery and the VDDP header with its rail-good detector. Each GCLK rising
// edge runs one access with the delays and levels of one corner, which the
// model bench measures on transistors and passes in as parameters. The array
// sits on VDD and keeps its data whatever VDDP does; an access that VDDP
// cannot serve leaves unknown data behind, so a controller bug shows as X.

`timescale 1ns / 1ps

// Defaults are the tt figures of the model bench (model_params.txt of its tt
// run in the clean-clone CI run of 54c40d2, the controller's cells as their
// layouts extract).
module bogsel_core_model #(
    // supply and rail
    parameter real VDD          = 1.80,    // V
    parameter real VDDP_OK_V    = 1.7961,  // rail-good threshold for the rise below, V
    parameter real TAU_ON_NS    = 0.1148,  // header on: VDDP rise time constant
    parameter real TAU_OFF_US   = 219.4,   // header off: VDDP decay time constant
    parameter real T_DETECT_NS  = 0.1074,  // detector delay once VDDP crosses its threshold

    // read, from GCLK rising
    parameter real T_WL_NS      = 1.0715,  // word line at half supply
    parameter real T_SAE_NS     = 1.2316,  // sense enable at half supply
    parameter real T_Q_SA_NS    = 0.5375,  // SAE to Q_SA, slower edge
    parameter real I_CELL_UA    = 82.20,   // read current of the selected cell
    parameter real C_BL_FF      = 27.6,    // bitline, extracted, full swing
    parameter real SPLIT_MIN_MV = 60.0,    // six sigma of sense-amplifier offset

    // write, from GCLK rising
    parameter real T_WL_WRITE_START_NS = 2.2584,  // write word line at half supply
    parameter real T_WL_WRITE_NS = 1.3233,  // write word-line pulse
    parameter real T_FLIP_NS     = 0.0984, // word line high until the cell trips
    parameter real NBL_DIP_MV    = 138.54, // Tran-NBL dip of the driven bitline, write that flips the cell

    // an access needs VDDP up from GCLK rising to here
    parameter real T_ACCESS_END_NS = 3.5819
) (
    input  logic        GCLK,
    input  logic [3:0]  A_R,
    input  logic [15:0] D_R,
    input  logic        WE_R,
    input  logic        TOGGLE,
    input  logic        SLEEP,
    input  logic        HDR_B,
    output logic [15:0] Q_SA,
    output logic        VDDP_OK,
    output real         vddp,
    output real         split_mv,
    output real         dip_mv
);

    localparam real STEP_NS = 0.05;

    logic [15:0] cells [16];
    logic        fault_rail;

    // Split at SAE: the cell discharges its bitline for T_SAE - T_WL.
    // uA * ns / fF = V, so 1000 * that is mV.
    localparam real SPLIT_AT_SAE_MV = 1000.0 * I_CELL_UA * (T_SAE_NS - T_WL_NS) / C_BL_FF;

    initial begin
        vddp = 0.0;
        VDDP_OK = 1'b0;
        Q_SA = '0;
        split_mv = 0.0;
        dip_mv = 0.0;
        fault_rail = 1'b0;
    end

    // VDDP: first-order rise through the header, decay to ground without it
    always #(STEP_NS) begin
        if (!HDR_B)
            vddp = vddp + (VDD - vddp) * (1.0 - $exp(-STEP_NS / TAU_ON_NS));
        else
            vddp = vddp * $exp(-STEP_NS / (1000.0 * TAU_OFF_US));
    end

    // rail-good detector
    logic above;
    always #(STEP_NS) above = (vddp >= VDDP_OK_V);
    always @(posedge above) #(T_DETECT_NS) VDDP_OK = above;
    always @(negedge above) VDDP_OK = 1'b0;

    // Q_SA cleared by SLEEP. The circuit's output latches can keep earlier
    // data through a power-down, so Q is not defined until the first read.
    always @(posedge SLEEP) Q_SA = '0;

    // One access a GCLK rising edge. The rail must be up at the edge and stay
    // up until the access ends.
    logic busy = 1'b0;

    // The chain starts its line only once TOGGLE has flipped, so an access
    // whose edge did not flip it never opens a word line
    logic toggled = 1'b0;
    always @(TOGGLE) toggled = 1'b1;

    always @(posedge GCLK) begin
        if (busy) begin
            $display("%t bogsel_core_model: GCLK rose during an access", $realtime);
            fault_rail = 1'b1;
        end
    end

    always @(posedge GCLK) begin : access
        logic [3:0]  row;
        logic [15:0] data;
        logic        write;
        row = A_R;
        data = D_R;
        write = WE_R;
        busy = 1'b1;
        fault_rail = (vddp < VDDP_OK_V) || SLEEP || !toggled;
        if (!toggled) $display("%t bogsel_core_model: GCLK without a flip of TOGGLE", $realtime);
        toggled = 1'b0;
        fork
            repeat (int'(T_ACCESS_END_NS / STEP_NS)) begin
                #(STEP_NS);
                if (vddp < VDDP_OK_V || SLEEP) fault_rail = 1'b1;
            end
            if (write) begin
                #(T_WL_WRITE_START_NS + T_FLIP_NS);
                dip_mv = NBL_DIP_MV * vddp / VDD;
                if (T_WL_WRITE_NS >= T_FLIP_NS && !($isunknown(row) || $isunknown(data)))
                    cells[row] = data;
                else if (!$isunknown(row))
                    cells[row] = 'x;
            end else begin
                #(T_SAE_NS);
                split_mv = SPLIT_AT_SAE_MV * vddp / VDD;
                #(T_Q_SA_NS);
                if ($isunknown(row) || split_mv < SPLIT_MIN_MV)
                    Q_SA = 'x;
                else
                    Q_SA = cells[row];
            end
        join
        if (fault_rail) begin
            $display("%t bogsel_core_model: access with VDDP at %.2f V, SLEEP high or no TOGGLE flip", $realtime, vddp);
            if (!write) Q_SA = 'x;
            else if (!$isunknown(row)) cells[row] = 'x;
            else for (int r = 0; r < 16; r++) cells[r] = 'x;
        end
        busy = 1'b0;
    end

endmodule
