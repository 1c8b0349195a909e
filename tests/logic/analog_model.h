// Analog blocks around the logic, one reference cycle a step

#pragma once

#include <array>
#include <cmath>
#include <cstdint>
#include <random>

struct Outputs {
  int step;
  int k;
  int band;
  int m;
  int l;
  int dc;
  int df;
  int en;
  int inject;
};

struct Inputs {
  int qc;
  int tc;
  int fast;
  int slow;
  int count;
};

// DCDL at one corner
// One coarse step is not a fixed number of fine steps. The line with the
// NMOS tap tree measured 20, 26 and 19 fine steps for the coarse step at the
// FCW 8 preset (DC 1 to 2 here) at tt, ss_hot and ff_cold, and 12 to 35
// across DC 0 to 8; the one-hot select made the steps even (82 to 110 ps at
// ss_hot, 20 to 29 fine steps of its 600 MHz point), so the tables keep
// that wider spread, with both extremes in the tt line. Codes above DC 8
// repeat the last two steps. The fine step is the dcdl bench's fine range
// over its 31 steps, so the uniform line spans the range of the measured one,
// and the delay at code 0 is its row dcdl_low (signoff sim on commit
// eba59f5, schematic).
struct DcdlCorner {
  const char *name;
  double step_ps;
  double offset_ps;
  std::array<double, 9> coarse_steps;
};

constexpr DcdlCorner DCDL_TT{"tt", 5.03, 1082.5, {24, 20, 12, 30, 22, 35, 16, 27, 21}};
constexpr DcdlCorner DCDL_SS_HOT{"ss_hot", 3.80, 1103.1, {13, 26, 28, 17, 31, 14, 29, 22, 25}};
constexpr DcdlCorner DCDL_FF_COLD{"ff_cold", 4.71, 1023.6, {30, 19, 25, 14, 33, 18, 24, 12, 28}};

class AnalogModel {
 public:
  // Ring, DAC and header
  // Each band spans 1.5:1 across the word and the next band starts 1.33
  // times higher, so adjacent bands overlap by a third of a span. One LSB
  // moves T1 - T0 by about 2.6 ps at 800 MHz.
  static constexpr double F_BASE_MHZ = 200.0;
  static constexpr double BAND_RATIO = 1.33;
  static constexpr double WORD_SPAN = 0.5;
  static constexpr double WORD_TOP = 1055.0;

  // Reference, select window and extractor
  // Times are from the REF rising edge. The injected edge leaves the mux at
  // T_INJ and reaches the extractor's clock at T_CLEAR, and SELD opens the
  // clear SELD_LEAD before that. The BBPD's E2 gate, resolution and latch
  // take T_DECIDE, and the strobe flop adds T_STROBE to its CK edge.
  static constexpr double T_REF = 10000.0;
  static constexpr double T_INJ = 300.0;
  static constexpr double T_CLEAR = 760.0;
  static constexpr double SELD_LEAD = 150.0;
  static constexpr double T_DECIDE = 650.0;
  static constexpr double T_STROBE = 350.0;
  static constexpr double SEL_HALF = 150.0;
  static constexpr int COUNT_MAX = 15;

  // Injection pulls the ring only from 0.8 % fast to 2.4 % slow
  static constexpr double WINDOW_FAST = 0.008;
  static constexpr double WINDOW_SLOW = 0.024;

  // VR follows the DAC with a lag, settles within about 1 % in 70 ns after
  // EN rises, and discharges with EN low
  static constexpr double VR_LAG = 0.32;
  static constexpr double VR_CHARGE = 0.5;
  static constexpr double VR_DISCHARGE = 0.3;
  static constexpr double VR_RUN = 0.5;
  static constexpr double VR_EMPTY = 0.05;

  double scale = 1.0;

  // Ring about its lock word, for the noise runs
  // With gain_ps set, T1 - T0 is gain_ps a LSB of the word that VR has
  // reached, less lock_word, whatever the band; word_noise is the tuning
  // current's noise of this cycle in LSB, which VR follows with the word.
  double gain_ps = 0.0;
  double lock_word = 544.0;
  double lag = VR_LAG;
  double word_noise = 0.0;

  double dcdl_offset = DCDL_TT.offset_ps;
  double dcdl_step = DCDL_TT.step_ps;
  std::array<double, 32> dcdl_position = positions(DCDL_TT);
  double noise_ps = 2.0;
  bool stopped = false;
  int fcw = 8;

  // Ring start after EN rises, in reference cycles
  long start_delay = 0;

  // Extractor as drawn: a window without a clear keeps the last count
  bool count_held = false;

  double vr = 0.0;
  double supply_word = 544.0;
  long en_cycles = 0;
  int last_q = 0;
  int last_fast = 0;
  int last_slow = 0;
  int last_count = 0;
  int late_decisions = 0;

  explicit AnalogModel(uint32_t seed) : random_(seed) {}

  static double word(const Outputs &out) { return 32.0 * out.m + out.l; }

  double frequency_mhz(int band, double word_value) const {
    return scale * F_BASE_MHZ * std::pow(BAND_RATIO, band) * (1.0 + WORD_SPAN * word_value / WORD_TOP);
  }

  // Free-running period in ps at the present VR
  double period(const Outputs &out) const {
    if (gain_ps > 0.0) return (T_REF - gain_ps * (supply_word - lock_word)) / fcw;
    return 1.0e6 / (frequency_mhz(out.band, supply_word) * vr);
  }

  // Place each coarse code in fine steps from code 0
  static std::array<double, 32> positions(const DcdlCorner &corner) {
    std::array<double, 32> place{};
    for (int dc = 1; dc < 32; dc++) {
      int index = dc - 1 < 9 ? dc - 1 : 7 + (dc - 1 - 7) % 2;
      place[dc] = place[dc - 1] + corner.coarse_steps[index];
    }
    return place;
  }

  void use_dcdl(const DcdlCorner &corner) {
    dcdl_offset = corner.offset_ps;
    dcdl_step = corner.step_ps;
    dcdl_position = positions(corner);
  }

  double delay(int dc, int df) const { return dcdl_offset + dcdl_step * (dcdl_position[dc] + df); }
  double delay(const Outputs &out) const { return delay(out.dc, out.df); }
  double dcdl_span() const { return delay(31, 31) - dcdl_offset; }

  bool running() const { return vr > VR_RUN && !stopped && en_cycles >= start_delay; }

  // Injected period against the ring's own
  double t1_minus_t0(const Outputs &out) const {
    double t0 = period(out);
    return T_REF - (fcw - 1) * t0 - t0;
  }

  // Free-running frequency error against FCW x F_REF
  double offset(const Outputs &out) const { return T_REF / (fcw * period(out)) - 1.0; }

  bool in_window(const Outputs &out) const {
    double ratio = fcw * period(out) / T_REF;
    return ratio > 1.0 - WINDOW_FAST && ratio < 1.0 + WINDOW_SLOW;
  }

  // Run the cycle in progress, from the REF rising edge
  // The logic reads at the falling edge what the strobe of the cycle before
  // captured. COUNT is the number of CK edges after the clearing edge of a
  // window and before the next clear, which is K on frequency, saturating
  // at 15, and FAST and SLOW come from it on edge 1. A window without a
  // clear reads 0. With a stopped ring no CK edge comes, so the flags, the
  // slot flop and the capture keep their last values.
  Inputs decide(const Outputs &out) {
    double now = clock_;
    clock_ += T_REF;
    Inputs in{capture_q_, capture_t_, last_fast, last_slow, count_held ? last_count : 0};
    if (!out.en || !running()) {
      live_ = false;
      return in;
    }

    double t0 = period(out);
    if (!live_) {
      live_ = true;
      since_clear_ = 0;
      next_edge_ = now + t0 * uniform_(random_);
    }

    // Count to this cycle's clear
    // An injected edge replaces a ring edge inside the select window. With
    // injection off the clear is the first ring edge after SELD.
    bool locked_in = out.inject && in_window(out);
    double clear;
    if (locked_in) {
      clear = now + T_CLEAR;
      while (next_edge_ < clear - SEL_HALF) {
        since_clear_++;
        next_edge_ += t0;
      }
      next_edge_ = clear + t0;
    } else {
      while (next_edge_ < now + T_CLEAR - SELD_LEAD) {
        since_clear_++;
        next_edge_ += t0;
      }
      clear = next_edge_;
      next_edge_ += t0;
    }
    in.count = since_clear_ > COUNT_MAX ? COUNT_MAX : since_clear_;
    since_clear_ = 0;
    last_count = in.count;
    in.fast = in.count > fcw - 1;
    in.slow = in.count < fcw - 1;
    last_fast = in.fast;
    last_slow = in.slow;

    // Resolve the TRACK slot of the cycle before on this injected edge
    if (track_pending_) {
      if (locked_in) {
        last_q = T_REF - (fcw - 1) * t0 + noise() < delay(out);
      } else {
        last_q = coin();
      }
      track_pending_ = false;
    }

    // Register the enable on edge 1, and take CAL on edges 1 and 2
    // A CAL decision later than the strobe would leave the capture with the
    // latch's decision from the slot before.
    enabled_ = out.step;
    double strobe = (fcw / 2 + 1) * t0 + T_STROBE;
    if (!slot_) {
      int decision = t0 + noise() < delay(out);
      if (2.0 * t0 + T_DECIDE > strobe) late_decisions++;
      else last_q = decision;
    }

    // Toggle the slot flop on edge 3, then capture on the strobe
    slot_ = enabled_ && !slot_;
    track_pending_ = slot_;
    capture_q_ = last_q;
    capture_t_ = slot_;
    return in;
  }

  // Move VR after the falling edge's new codes
  void settle(const Outputs &out) {
    if (out.en) {
      vr += VR_CHARGE * (1.0 - vr);
      supply_word += lag * (word(out) + word_noise - supply_word);
      en_cycles++;
    } else {
      vr *= VR_DISCHARGE;
      en_cycles = 0;
      if (vr < VR_EMPTY) stopped = false;
    }
  }

 private:
  std::mt19937 random_;
  std::normal_distribution<double> normal_{0.0, 1.0};
  std::uniform_real_distribution<double> uniform_{0.0, 1.0};
  double clock_ = 0.0;
  double next_edge_ = 0.0;
  int since_clear_ = 0;
  bool live_ = false;
  bool enabled_ = false;
  bool slot_ = false;
  bool track_pending_ = false;
  int capture_q_ = 0;
  int capture_t_ = 0;

  double noise() { return noise_ps * normal_(random_); }
  int coin() { return static_cast<int>(random_() & 1u); }
};
