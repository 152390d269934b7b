`timescale 1ns/1ps

// Real-number model of ustpulse_tx. Each falling FIRE with BIAS_EN high and HOLD low sends one sampled
// Gaussian to the antenna, of the width, peak and delay of its polarity, and moves that polarity's charge
// into the 1 nF coupling capacitor. The divider returns the charge with the time constant R_th x C, so OUT
// wanders with the data. The width code is not modelled: the numbers are those of the code they were fitted at.
//
// The defaults are the model bench's fit at the typical corner (code 1, leaves extracted), and plusargs of
// the same names in lower case override them.
module ustpulse_model #(
    parameter real WIDTH_POS_PS  = 203.8,
    parameter real WIDTH_NEG_PS  = 216.9,
    parameter real PEAK_POS_MV   = 155.3,
    parameter real PEAK_NEG_MV   = 159.8,
    parameter real DELAY_POS_PS  = 1150.0,
    parameter real DELAY_NEG_PS  = 1208.0,
    parameter real CHARGE_POS_PC = 1.034,
    parameter real CHARGE_NEG_PC = -1.027,
    parameter real VDD           = 1.8,
    parameter real THEVENIN_MOHM = 1.79,
    parameter real COUPLING_NF   = 1.0,
    parameter real SAMPLE_PS     = 10.0
) (
    input  logic fire,
    input  logic pol,
    input  logic bias_en,
    input  logic hold,
    input  logic code0,
    input  logic code1,
    output real  ant,
    output real  out
);

    // FWHM = 2 sqrt(2 ln 2) sigma
    localparam real FWHM_PER_SIGMA = 2.354820045;
    localparam real SPAN_SIGMAS = 4.0;

    real width_pos_ps, width_neg_ps, peak_pos_mv, peak_neg_mv, delay_pos_ps, delay_neg_ps;
    real charge_pos_pc, charge_neg_pc, vdd, thevenin_mohm, coupling_nf, sample_ps;

    // coupling capacitor: its voltage (OUT - ANT) and the time it was last brought up to date
    real coupling_v;
    real coupling_time_ns;

    initial begin
        width_pos_ps = WIDTH_POS_PS;
        width_neg_ps = WIDTH_NEG_PS;
        peak_pos_mv = PEAK_POS_MV;
        peak_neg_mv = PEAK_NEG_MV;
        delay_pos_ps = DELAY_POS_PS;
        delay_neg_ps = DELAY_NEG_PS;
        charge_pos_pc = CHARGE_POS_PC;
        charge_neg_pc = CHARGE_NEG_PC;
        vdd = VDD;
        thevenin_mohm = THEVENIN_MOHM;
        coupling_nf = COUPLING_NF;
        sample_ps = SAMPLE_PS;
        void'($value$plusargs("width_pos_ps=%f", width_pos_ps));
        void'($value$plusargs("width_neg_ps=%f", width_neg_ps));
        void'($value$plusargs("peak_pos_mv=%f", peak_pos_mv));
        void'($value$plusargs("peak_neg_mv=%f", peak_neg_mv));
        void'($value$plusargs("delay_pos_ps=%f", delay_pos_ps));
        void'($value$plusargs("delay_neg_ps=%f", delay_neg_ps));
        void'($value$plusargs("charge_pos_pc=%f", charge_pos_pc));
        void'($value$plusargs("charge_neg_pc=%f", charge_neg_pc));
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("thevenin_mohm=%f", thevenin_mohm));
        void'($value$plusargs("coupling_nf=%f", coupling_nf));
        void'($value$plusargs("sample_ps=%f", sample_ps));

        ant = 0.0;
        coupling_v = vdd / 2;
        coupling_time_ns = 0.0;
        out = coupling_v;
    end

    // divider: the capacitor relaxes to mid-rail with tau = R_th C, 2 ms at the typical corner
    function automatic void relax();
        real tau_ns;
        tau_ns = thevenin_mohm * 1e6 * coupling_nf * 1e-9 * 1e9;
        coupling_v = vdd / 2 + (coupling_v - vdd / 2) * $exp(-($realtime - coupling_time_ns) / tau_ns);
        coupling_time_ns = $realtime;
    endfunction

    // one pulse: ANT = peak exp(-(t - delay)^2 / (2 sigma^2)) from the falling FIRE, sampled
    task automatic emit(input logic positive);
        real sigma_ns, centre_ns, peak_v, step_ns, first_ns, charge_v, weight, total, offset_ns;
        integer count, index;

        sigma_ns = (positive ? width_pos_ps : width_neg_ps) / FWHM_PER_SIGMA * 1e-3;
        centre_ns = (positive ? delay_pos_ps : delay_neg_ps) * 1e-3;
        peak_v = positive ? peak_pos_mv * 1e-3 : -peak_neg_mv * 1e-3;
        charge_v = (positive ? charge_pos_pc : charge_neg_pc) * 1e-12 / (coupling_nf * 1e-9);
        step_ns = sample_ps * 1e-3;
        first_ns = centre_ns - SPAN_SIGMAS * sigma_ns;
        if (first_ns < step_ns) first_ns = step_ns;
        count = $rtoi((centre_ns + SPAN_SIGMAS * sigma_ns - first_ns) / step_ns) + 1;

        // The charge goes in with the pulse, as the running sum of its samples, so it is normalised to the
        // samples actually sent.
        total = 0.0;
        for (index = 0; index < count; index++) begin
            offset_ns = first_ns + index * step_ns - centre_ns;
            total += $exp(-offset_ns * offset_ns / (2 * sigma_ns * sigma_ns));
        end

        #(first_ns);
        for (index = 0; index < count; index++) begin
            offset_ns = first_ns + index * step_ns - centre_ns;
            weight = $exp(-offset_ns * offset_ns / (2 * sigma_ns * sigma_ns));
            relax();
            coupling_v += charge_v * weight / total;
            ant = peak_v * weight;
            out = ant + coupling_v;
            #(step_ns);
        end
        relax();
        ant = 0.0;
        out = coupling_v;
    endtask

    always @(negedge fire)
        if (bias_en === 1'b1 && hold === 1'b0) emit(pol === 1'b1);

    // OUT is brought up to date at every input edge as well, so it follows the divider between pulses
    always @(posedge fire or bias_en or hold or pol) begin
        relax();
        out = ant + coupling_v;
    end

endmodule
