`timescale 1ns/1ps

// real-number model of sos, hair_cell and comparator
// node voltages are taken about mid supply, currents in amperes, times in seconds
module qtrim_section (
  input  real        vin,
  input  logic [5:0] code,
  input  logic       kick,
  input  logic       mute,
  input  logic       pd,
  output real        v1,
  output real        v2,
  output logic       trip
);

  // defaults are the parameters that the model bench printed at tt (signoff sim signoff/sutqtrim.toml
  // model --corner tt): V_L from ota, node capacitance, edge and kick from sos_ring, alpha and I_T
  // from model_alpha, threshold, integration and release from detector, search_edge from model_edge
  real step_ns        = 5.0;
  real scale          = 1.0;
  real tail_ua        = 1.02388;
  real vl_half_mv     = 415.797;
  real vl_mv          = 435.647;
  real vl_double_mv   = 461.734;
  real vl_triple_mv   = 481.801;
  real node_ff        = 376.784;
  real c2_ratio       = 1.0;
  real vl2_ratio      = 1.0;
  real alpha_pedestal = 1.00015;
  real alpha_lsb      = 0.0200004;
  real edge_alpha     = 1.96261;
  real search_edge    = 1.9907;
  real kick_mv        = 7.56345;
  real threshold_mv   = 22.3607;
  real integrate_us   = 1.19824;
  real release_us     = 1.8679;
  real rail_v         = 0.6;

  // derived
  real i_t, i_alpha, vl_fi, vl_fb, lag, lag_idle, lag_search, c1, c2, ceiling;

  // V_L against the tail current of one cell, straight in ln(I) between the ota bench's points
  function automatic real linear_range(real current_ua);
    real points[4] = '{0.5, 1.0, 2.0, 3.0};
    real ranges[4];
    int  k;
    ranges = '{vl_half_mv, vl_mv, vl_double_mv, vl_triple_mv};
    k = current_ua < points[1] ? 0 : current_ua < points[2] ? 1 : 2;
    return 1e-3 * (ranges[k] + (ranges[k + 1] - ranges[k]) * $ln(current_ua / points[k]) / $ln(points[k + 1] / points[k]));
  endfunction

  // feedback of the pair against that of FI1, both in their own linear range
  function automatic real feedback(real alpha, real tail);
    return alpha * linear_range(tail) / linear_range(alpha * tail / 2.0);
  endfunction

  // the mirror lag of wlr_ota moves the edge below alpha = 2; it enters as positive
  // feedback of G (2 - feedback at the measured edge), so the model oscillates where sos_ring does;
  // the running detector loads v2 in a search, which moves the edge to search_edge
  task automatic derive();
    i_t        = 1e-6 * tail_ua * scale;
    i_alpha    = i_t * (alpha_pedestal + alpha_lsb * code);
    vl_fi      = linear_range(tail_ua * scale);
    vl_fb      = linear_range(tail_ua * scale * (alpha_pedestal + alpha_lsb * code) / 2.0);
    lag_idle   = 2.0 - feedback(edge_alpha, tail_ua * scale);
    lag_search = 2.0 - feedback(search_edge, tail_ua * scale);
    c1         = 1e-15 * node_ff;
    c2         = c1 * c2_ratio;
    ceiling    = 1.0 + release_us / integrate_us;
  endtask

  initial begin
    void'($value$plusargs("step_ns=%f", step_ns));
    void'($value$plusargs("scale=%f", scale));
    void'($value$plusargs("tail_ua=%f", tail_ua));
    void'($value$plusargs("vl_half_mv=%f", vl_half_mv));
    void'($value$plusargs("vl_mv=%f", vl_mv));
    void'($value$plusargs("vl_double_mv=%f", vl_double_mv));
    void'($value$plusargs("vl_triple_mv=%f", vl_triple_mv));
    void'($value$plusargs("node_ff=%f", node_ff));
    void'($value$plusargs("c2_ratio=%f", c2_ratio));
    void'($value$plusargs("vl2_ratio=%f", vl2_ratio));
    void'($value$plusargs("alpha_pedestal=%f", alpha_pedestal));
    void'($value$plusargs("alpha_lsb=%f", alpha_lsb));
    void'($value$plusargs("edge_alpha=%f", edge_alpha));
    void'($value$plusargs("search_edge=%f", search_edge));
    void'($value$plusargs("kick_mv=%f", kick_mv));
    void'($value$plusargs("threshold_mv=%f", threshold_mv));
    void'($value$plusargs("integrate_us=%f", integrate_us));
    void'($value$plusargs("release_us=%f", release_us));
    derive();
  end

  always @(code) derive();

  // currents into v1 and v2: FI1, FB and the lag term on v1, FI2 on v2
  real drive;

  function automatic real dv1(real x1, real x2);
    return (i_t * $tanh((drive - x1) / vl_fi) + i_alpha * $tanh((x1 - x2) / vl_fb) + lag * i_t * $tanh((x1 - x2) / vl_fi)) / c1;
  endfunction

  function automatic real dv2(real x1, real x2);
    return i_t * $tanh((x1 - x2) / (vl_fi * vl2_ratio)) / c2;
  endfunction

  // hair cell and comparator: the rectified slope of v2, against a threshold amplitude at the
  // tone frequency of the detector bench, integrated on a node clamped at its ceiling
  real level = 0.0;
  real rectified;

  // one fixed step, second-order Runge-Kutta
  real dt, k1, k2, m1, m2;
  logic kick_last = 1'b0;

  initial begin
    v1 = 0.0;
    v2 = 0.0;
    trip = 1'b0;
    #0;
    forever begin
      #(step_ns);
      dt = 1e-9 * step_ns;
      drive = mute ? 0.0 : vin;
      lag = mute && !pd ? lag_search : lag_idle;

      // kick: the inverter steps the far plate of C_k down as kick rises
      if (kick !== kick_last) v1 = kick ? v1 - 1e-3 * kick_mv : v1 + 1e-3 * kick_mv;
      kick_last = kick;

      if (!pd) begin
        k1 = dv1(v1, v2);
        k2 = dv2(v1, v2);
        m1 = dv1(v1 + 0.5 * dt * k1, v2 + 0.5 * dt * k2);
        m2 = dv2(v1 + 0.5 * dt * k1, v2 + 0.5 * dt * k2);
        v1 = v1 + dt * m1;
        v2 = v2 + dt * m2;
        if (v1 > rail_v) v1 = rail_v;
        if (v1 < -rail_v) v1 = -rail_v;
        if (v2 > rail_v) v2 = rail_v;
        if (v2 < -rail_v) v2 = -rail_v;
      end

      // the detector runs only in a search
      if (pd || !mute) begin
        level = 0.0;
      end else begin
        rectified = m2 < 0.0 ? -m2 * 0.5 / (1e-3 * threshold_mv * 1e6 * scale) : 0.0;
        level = level + dt * (rectified - 1.0) / (1e-6 * integrate_us / scale);
        if (level < 0.0) level = 0.0;
        if (level > ceiling) level = ceiling;
      end
      trip = level >= 1.0;
    end
  end

endmodule
