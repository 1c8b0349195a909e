// Logic bench: the controller closed around the analog model

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "Vbotlock_ctrl.h"
#include "analog_model.h"
#include "verilated.h"

namespace {

enum Address { CTRL = 0, COMMAND = 1, BAND = 2, STATUS = 3, BAND_M = 4, CODE_L = 5, CODE_DC = 6, CODE_DF = 7 };
enum State { IDLE = 0, TRACK = 1, STANDBY = 2, BIAS = 3, BAND_SEARCH = 4, DSAR = 5, DCAL = 6 };

const char *STATE_NAMES[] = {"IDLE", "TRACK", "STANDBY", "BIAS", "BAND", "DSAR", "DCAL", "?"};

constexpr int BIAS_CYCLES = 200;
constexpr int LOCK_LIMIT = 5000;
constexpr int SETTLED_CYCLES = 64;
constexpr double T1_LIMIT = 15.0;
constexpr int SEARCH_CYCLES = 480;
constexpr double DCAL_LIMIT = 8.0;
constexpr double SEAM_LIMIT = 2.0;
constexpr int LANDING_CYCLES = 10;
constexpr int DRIFT_CYCLES_PER_STEP = 40;

// Lock range of the injection and the count's acceptance window at FCW 6
constexpr double RANGE_FAST = 0.008;
constexpr double RANGE_SLOW = -0.024;

class Bench {
 public:
  Bench(const std::string &name, uint32_t seed) : model(seed), name_(name) {
    context_ = std::make_unique<VerilatedContext>();
    dut_ = std::make_unique<Vbotlock_ctrl>(context_.get());
    dut_->ref_clk = 1;
    dut_->rst_n = 1;
    dut_->addr = STATUS;
    dut_->we = 0;
    dut_->eval();
  }

  ~Bench() { dut_->final(); }

  AnalogModel model;
  long cycle = 0;
  std::vector<std::string> failures;
  std::vector<int> visited;
  bool inject_early = false;
  bool inject_out_of_window = false;

  // Figures of the acquisition
  // Each entry into DCAL records the ring's frequency error as injection
  // turns on, each exit the DCDL's error against T0 and the CAL decisions
  // that came after the sample.
  long dsar_cycles = 0;
  std::vector<double> inject_offsets;
  std::vector<double> dcal_errors;
  std::vector<int> dcal_late;
  int en_rises = 0;
  std::function<void(Bench &)> hook;

  Outputs outputs() const {
    return Outputs{dut_->step, dut_->k, dut_->band, dut_->m, dut_->l, dut_->dc, dut_->df, dut_->en, dut_->inject};
  }

  // Check one condition
  void check(bool condition, const std::string &what) {
    if (!condition) failures.push_back(what + " (cycle " + std::to_string(cycle) + ")");
  }

  void reset() {
    visited.clear();
    inject_early = false;
    inject_out_of_window = false;
    dsar_cycles = 0;
    inject_offsets.clear();
    dcal_errors.clear();
    dcal_late.clear();
    en_rises = 0;
    dut_->rst_n = 0;
    dut_->eval();
    for (int i = 0; i < 2; i++) run_cycle();
    dut_->rst_n = 1;
    dut_->eval();
    cycle = 0;
  }

  // Run one reference cycle
  // The model decides at the REF rising edge from the codes of the last
  // falling edge, and the logic samples at the falling edge.
  void run_cycle(int we = 0, int addr = STATUS, int wdata = 0) {
    dut_->ref_clk = 1;
    dut_->eval();
    Outputs before = outputs();
    Inputs in = model.decide(before);
    dut_->qc = in.qc;
    dut_->tc = in.tc;
    dut_->fast = in.fast;
    dut_->slow = in.slow;
    dut_->count = in.count;
    dut_->we = we;
    dut_->addr = addr;
    dut_->wdata = wdata;
    dut_->eval();

    dut_->ref_clk = 0;
    dut_->eval();
    dut_->we = 0;
    dut_->addr = STATUS;
    dut_->eval();
    model.fcw = read(CTRL) & 0x0f;
    model.settle(outputs());
    cycle++;

    // Keep injection off outside DCAL and TRACK and in the window
    int now = state();
    if (visited.empty() || visited.back() != now) visited.push_back(now);
    if (dut_->inject && now != TRACK && now != DCAL) inject_early = true;
    if (dut_->inject && !model.in_window(outputs())) inject_out_of_window = true;

    // Record the acquisition's figures
    if (now == DSAR) dsar_cycles++;
    if (dut_->inject && !last_inject_) inject_offsets.push_back(model.offset(outputs()));
    if (now == DCAL && last_state_ != DCAL) late_before_ = model.late_decisions;
    if (last_state_ == DCAL && now != DCAL) {
      dcal_errors.push_back(model.delay(outputs()) - model.period(outputs()));
      dcal_late.push_back(model.late_decisions - late_before_);
    }
    if (dut_->en && !last_en_) en_rises++;
    last_inject_ = dut_->inject;
    last_state_ = now;
    last_en_ = dut_->en;
    if (hook) hook(*this);
  }

  void write(int addr, int value) { run_cycle(1, addr, value); }

  // Write CTRL and give the sequencer the edge after it
  void command(int value) {
    write(CTRL, value);
    run_cycle();
  }

  int read(int addr) {
    int saved = dut_->addr;
    dut_->addr = addr;
    dut_->eval();
    int value = dut_->rdata;
    dut_->addr = saved;
    dut_->eval();
    return value;
  }

  int state() { return read(COMMAND) & 0x07; }

  // Slot of the capture read at the last falling edge (1: a CAL decision)
  int last_capture_slot() const { return dut_->tc; }
  int status() { return read(STATUS); }
  int restarts() { return (read(STATUS) >> 6) & 3; }
  bool acquire_failed() { return (read(COMMAND) & 0x08) != 0; }
  bool ring_dead() { return (read(COMMAND) & 0x10) != 0; }
  bool locked() const { return dut_->locked; }
  bool en() const { return dut_->en; }
  int word() const { return 32 * dut_->m + dut_->l; }

  // Run until the lock flag rises, then hold it
  // Gives the cycle of the lock, or -1. The worst |T1 - T0| is taken over
  // the settled cycles after the flag.
  long lock(long limit, double &worst) {
    long start = cycle;
    worst = 0.0;
    while (!locked() && cycle - start < limit) run_cycle();
    if (!locked()) return -1;
    long at = cycle - start;
    for (int i = 0; i < SETTLED_CYCLES; i++) {
      run_cycle();
      worst = std::fmax(worst, std::fabs(model.t1_minus_t0(outputs())));
    }
    return at;
  }

  void run(long cycles) {
    for (long i = 0; i < cycles; i++) run_cycle();
  }

  // Name the states visited, the first twelve in full
  std::string path() const {
    std::string text;
    for (size_t i = 0; i < visited.size() && i < 12; i++) {
      if (!text.empty()) text += ">";
      text += STATE_NAMES[visited[i] & 7];
    }
    if (visited.size() > 12) text += ">... (" + std::to_string(visited.size()) + " states)";
    return text;
  }

  const std::string &name() const { return name_; }

 private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vbotlock_ctrl> dut_;
  std::string name_;
  bool last_inject_ = false;
  bool last_en_ = false;
  int last_state_ = -1;
  int late_before_ = 0;
};

// Start from reset and lock
// EN must stay low through reset and BIAS, and injection must wait for DCAL.
long cold_start(Bench &bench, int fcw, double &worst) {
  bench.reset();
  bench.check(bench.state() == BIAS, "reset enters BIAS");
  if (fcw != 8) bench.write(CTRL, 0x30 | fcw);
  bool en_low = !bench.en();
  while (bench.state() == BIAS) {
    en_low = en_low && !bench.en();
    bench.run_cycle();
    if (bench.cycle > BIAS_CYCLES + 4) break;
  }
  bench.check(en_low, "EN low through reset and BIAS");
  bench.check(bench.cycle >= BIAS_CYCLES - 1, "BIAS lasts 2 us");
  long at = bench.lock(LOCK_LIMIT, worst);
  bench.check(at >= 0, "lock within " + std::to_string(LOCK_LIMIT) + " cycles");
  bench.check(worst <= T1_LIMIT, "|T1-T0| within 15 ps after lock");
  bench.check(!bench.inject_early, "injection off outside DCAL and TRACK");
  bench.check(!bench.inject_out_of_window, "injection only inside the lock window");
  bench.check((bench.status() & 0x04) == 0, "no-band flag clear");
  return at;
}

std::string hex(int value) {
  char text[8];
  std::snprintf(text, sizeof text, "0x%02x", value);
  return text;
}

std::string figures(long at, double worst) {
  char text[96];
  std::snprintf(text, sizeof text, "lock at cycle %ld, worst |T1-T0| %.1f ps", at, worst);
  return text;
}

// Cases

std::string cold(Bench &bench, int fcw) {
  double worst;
  long at = cold_start(bench, fcw, worst);
  bench.check(bench.path() == "BIAS>BAND>DSAR>DCAL>TRACK", "sequence BIAS, BAND, DSAR, DCAL, TRACK");
  double f = bench.model.frequency_mhz(bench.outputs().band, AnalogModel::word(bench.outputs()));
  bench.check(std::fabs(f - 100.0 * fcw) < 0.01 * 100.0 * fcw, "ring within 1 % of FCW x 100 MHz");
  return figures(at, worst) + ", " + bench.path() + ", band " + std::to_string(bench.outputs().band);
}

std::string calibration_fails(Bench &bench) {
  // Top DCDL code 30 ps short of T0 at 800 MHz
  bench.model.dcdl_offset = 1250.0 - bench.model.dcdl_span() - 30.0;
  double worst;
  bench.reset();
  long at = bench.lock(LOCK_LIMIT, worst);
  Outputs out = bench.outputs();
  bench.check(at < 0, "never locks");
  bench.check(bench.state() == TRACK, "tracks on");
  bench.check(out.dc == 31 && out.df == 31, "DCDL code ends at its top");
  bench.check((bench.status() & 0x10) != 0, "DCDL-at-end bit set");
  return "DC " + std::to_string(out.dc) + " DF " + std::to_string(out.df) + ", status " + hex(bench.status());
}

std::string ring_far_off(Bench &bench, double scale, int band) {
  bench.model.scale = scale;
  double worst;
  bench.reset();
  bench.run(BIAS_CYCLES + 45);
  Outputs first = bench.outputs();
  // The first trial at band 4 is far off, so the second trial must step the right way
  bench.check(scale > 1.0 ? first.band < 4 : first.band > 4, "first band trial read the right way");
  long at = bench.lock(LOCK_LIMIT, worst);
  bench.check(at >= 0, "lock");
  bench.check(worst <= T1_LIMIT, "|T1-T0| within 15 ps after lock");
  bench.check(bench.outputs().band == band, "lands in band " + std::to_string(band));
  bench.check((bench.status() & 0x04) == 0, "no-band flag clear");
  bench.check(!bench.inject_early && !bench.inject_out_of_window, "injection only in DCAL, TRACK and the window");
  return figures(at, worst) + ", " + bench.path() + ", band " + std::to_string(bench.outputs().band);
}

// Preload codes and start in TRACK
void preload(Bench &bench, int band, int m, int l, int dc, int df) {
  bench.write(BAND_M, band * 32 + m);
  bench.write(CODE_L, l);
  bench.write(CODE_DC, dc);
  bench.write(CODE_DF, df);
  bench.write(COMMAND, 0x01);
}

// Track from a preload far off frequency
// The flags must steer the word the right way from the first decision. A
// ring this slow never reaches edge K, so it is restarted through BAND.
std::string preload_far_off(Bench &bench, bool fast, int band) {
  bench.reset();
  if (fast) {
    preload(bench, 6, 28, 30, 16, 16);
  } else {
    preload(bench, 2, 7, 52, 16, 16);
  }
  bench.check(bench.state() == TRACK, "preload starts TRACK");
  double f = bench.model.frequency_mhz(bench.outputs().band, AnalogModel::word(bench.outputs()));
  int start = bench.word();
  bool right_way = true;
  for (int i = 0; i < 40 && bench.state() == TRACK; i++) {
    bench.run_cycle();
    if (bench.state() == TRACK) right_way = right_way && (fast ? bench.word() <= start : bench.word() >= start);
  }
  bench.check(right_way, fast ? "a fast ring is never steered up" : "a slow ring is never steered down");
  if (!fast) bench.check(((bench.status() >> 6) & 3) == 1, "restarted as a ring without edge K");
  double worst;
  long at = bench.lock(8000, worst);
  bench.check(at >= 0, "lock");
  bench.check(worst <= T1_LIMIT, "|T1-T0| within 15 ps after lock");
  bench.check(bench.outputs().band == band, "lands in band " + std::to_string(band));
  bench.check((bench.status() & 0x04) == 0, "no-band flag clear");
  char text[64];
  std::snprintf(text, sizeof text, "start at %.0f MHz, ", f);
  return text + figures(at, worst) + ", " + bench.path();
}

std::string no_band(Bench &bench) {
  // The fastest band tops out below 600 MHz
  bench.model.scale = 0.25;
  bench.reset();
  bench.write(CTRL, 0x36);
  long flagged = -1;
  for (int i = 0; i < 3000; i++) {
    bench.run_cycle();
    if (flagged < 0 && (bench.status() & 0x04)) flagged = bench.cycle;
  }
  bench.check(flagged >= 0, "no-band flag raised");
  bench.check(bench.outputs().band == 7, "search ends in band 7");
  bench.check(!bench.locked(), "never locks");
  bench.check(!bench.inject_early, "injection stays off");
  return "flag at cycle " + std::to_string(flagged) + ", band " + std::to_string(bench.outputs().band) + ", " +
         bench.path();
}

std::string fcw_change(Bench &bench) {
  double worst;
  cold_start(bench, 8, worst);
  bench.visited.clear();
  bench.write(CTRL, 0x37);
  bench.check(bench.state() == BAND_SEARCH, "FCW write restarts at BAND");
  bench.check(!bench.locked(), "lock flag drops");
  long at = bench.lock(LOCK_LIMIT, worst);
  bench.check(at >= 0, "relocks at FCW 7");
  bench.check(worst <= T1_LIMIT, "|T1-T0| within 15 ps at FCW 7");
  double f = bench.model.frequency_mhz(bench.outputs().band, AnalogModel::word(bench.outputs()));
  bench.check(std::fabs(f - 700.0) < 7.0, "ring near 700 MHz");
  bench.check(bench.path() == "BAND>DSAR>DCAL>TRACK", "sequence BAND, DSAR, DCAL, TRACK");
  return figures(at, worst) + ", " + bench.path();
}

// Step the ring 1.5 % fast while locked
// Injection no longer holds it, FAST fills a window, and the word is
// searched again by count.
std::string loss_of_lock(Bench &bench) {
  double worst;
  cold_start(bench, 8, worst);
  bench.visited.clear();
  bench.model.scale *= 1.015;
  long lost = -1;
  for (int i = 0; i < 300 && lost < 0; i++) {
    bench.run_cycle();
    if (!bench.locked()) lost = i + 1;
  }
  bench.check(lost > 0, "lock flag drops");
  bench.run_cycle();
  bench.check((bench.status() & 0x02) != 0, "loss-of-lock bit set an edge later");
  bench.run_cycle();
  bench.check(bench.state() == DSAR, "word searched again");
  long at = bench.lock(LOCK_LIMIT, worst);
  bench.check(at >= 0 && worst <= T1_LIMIT, "relocks");
  return "flag low after " + std::to_string(lost) + " cycles, " + bench.path() + ", " + figures(at, worst);
}

std::string bad_fcw(Bench &bench) {
  double worst;
  cold_start(bench, 8, worst);
  int word_before = bench.word();
  bench.visited.clear();
  bench.write(CTRL, 0x39);
  bench.check((bench.status() & 0x08) != 0, "FCW 9 sets the bad-FCW bit");
  bench.check((bench.read(CTRL) & 0x0f) == 8, "FCW 9 refused, 8 kept");
  bench.write(STATUS, 0x08);
  bench.write(CTRL, 0x35);
  bench.check((bench.status() & 0x08) != 0, "FCW 5 sets the bad-FCW bit");
  bench.check((bench.read(CTRL) & 0x0f) == 8, "FCW 5 refused, 8 kept");
  bool held = true;
  for (int i = 0; i < 200; i++) {
    bench.run_cycle();
    held = held && bench.locked() && bench.state() == TRACK;
  }
  bench.check(held, "stays locked in TRACK");
  bench.check(std::abs(bench.word() - word_before) <= 4, "word stays within 4 LSB");
  return "state path " + bench.path() + ", word " + std::to_string(word_before) + " to " +
         std::to_string(bench.word());
}

std::string standby_exit(Bench &bench) {
  double worst;
  cold_start(bench, 8, worst);
  bench.command(0x78);
  Outputs held = bench.outputs();
  int held_word = 32 * held.m + held.l;
  bool quiet = true;
  for (int i = 0; i < 10000; i++) {
    bench.run_cycle();
    Outputs now = bench.outputs();
    quiet = quiet && !now.en && now.band == held.band && 32 * now.m + now.l == held_word && now.dc == held.dc &&
            now.df == held.df;
  }
  bench.check(quiet, "EN low and codes held for 100 us");
  bench.command(0x38);
  bench.visited.clear();
  bench.visited.push_back(bench.state());
  Outputs woken = bench.outputs();
  bench.check(bench.state() == TRACK && woken.en && woken.inject, "first edge after exit is in TRACK");
  bench.check(woken.band == held.band && 32 * woken.m + woken.l == held_word && woken.dc == held.dc &&
                  woken.df == held.df,
              "held codes kept");
  double late = 0.0;
  for (int i = 1; i < 80; i++) {
    bench.run_cycle();
    if (i >= 16) late = std::fmax(late, std::fabs(bench.model.t1_minus_t0(bench.outputs())));
  }
  bench.check(late <= T1_LIMIT, "|T1-T0| within 15 ps from 16 cycles after exit");
  bench.check(bench.path() == "TRACK", "no search after exit");
  char text[96];
  std::snprintf(text, sizeof text, "worst |T1-T0| %.1f ps in cycles 16 to 80 after exit, ", late);
  return text + bench.path();
}

std::string standby_before_lock(Bench &bench) {
  bench.reset();
  while (bench.state() != DSAR && bench.cycle < 1000) bench.run_cycle();
  bench.command(0x78);
  bench.run(20);
  bench.visited.clear();
  bench.command(0x38);
  bench.check(bench.state() == BAND_SEARCH, "exit without valid codes enters BAND");
  double worst;
  long at = bench.lock(LOCK_LIMIT, worst);
  bench.check(at >= 0 && worst <= T1_LIMIT, "locks after the search");
  return figures(at, worst) + ", " + bench.path();
}

std::string fcw_in_standby(Bench &bench) {
  double worst;
  cold_start(bench, 8, worst);

  // Write FCW 7 during standby
  bench.command(0x78);
  bench.run(50);
  bench.command(0x77);
  bench.run(3);
  bench.check(bench.state() == STANDBY && !bench.en(), "FCW write held during standby");
  bench.visited.clear();
  bench.command(0x37);
  bench.check(bench.state() == BAND_SEARCH, "exit after an FCW change enters BAND");
  long first = bench.lock(LOCK_LIMIT, worst);
  bench.check(first >= 0 && worst <= T1_LIMIT, "locks at FCW 7");
  std::string path = bench.path();

  // Leave standby and change FCW in one write
  bench.command(0x77);
  bench.run(50);
  bench.visited.clear();
  bench.command(0x36);
  bench.check(bench.state() == BAND_SEARCH, "exit and FCW 6 in one write enter BAND");
  long second = bench.lock(LOCK_LIMIT, worst);
  bench.check(second >= 0 && worst <= T1_LIMIT, "locks at FCW 6");
  double f = bench.model.frequency_mhz(bench.outputs().band, AnalogModel::word(bench.outputs()));
  bench.check(std::fabs(f - 600.0) < 6.0, "ring near 600 MHz");
  return "FCW 7 " + path + " lock at " + std::to_string(first) + ", FCW 6 " + bench.path() + " lock at " +
         std::to_string(second);
}

std::string ring_stops(Bench &bench) {
  double worst;
  cold_start(bench, 8, worst);
  bench.visited.clear();
  bench.model.stopped = true;
  long dropped = -1;
  for (int i = 0; i < 20 && dropped < 0; i++) {
    bench.run_cycle();
    if (!bench.en()) dropped = i + 1;
  }
  bench.check(dropped >= 8 && dropped <= 12, "EN falls after eight slots without edge K");
  int low = 0;
  while (!bench.en() && low < 100) {
    bench.run_cycle();
    low++;
  }
  bench.check(low >= 8, "EN stays low while VR discharges");
  bench.check(bench.state() == BAND_SEARCH, "EN rises again in BAND");
  bench.check(((bench.status() >> 6) & 3) == 1, "STATUS counts one restart");
  long at = bench.lock(LOCK_LIMIT, worst);
  bench.check(at >= 0 && worst <= T1_LIMIT, "relocks");
  bench.check((bench.status() & 0x04) == 0, "no-band flag clear");
  return "EN low after " + std::to_string(dropped) + " cycles for " + std::to_string(low) + ", " + bench.path() +
         ", " + figures(at, worst);
}

// Set the model so that a word in a band runs at a given frequency
double scale_for(int band, double word_value, double mhz) {
  return mhz / (AnalogModel::F_BASE_MHZ * std::pow(AnalogModel::BAND_RATIO, band) *
                (1.0 + AnalogModel::WORD_SPAN * word_value / AnalogModel::WORD_TOP));
}

std::string percent(double value) {
  char text[16];
  std::snprintf(text, sizeof text, "%+.2f %%", 100.0 * value);
  return text;
}

// Count a ring at exactly FCW x 100 MHz
// Free-running and injected, every window after the clear must read K.
// The cold start must then turn injection on at its first verify, inside
// the lock range.
std::string count_convention(Bench &bench) {
  std::string text;
  for (int fcw : {6, 7, 8}) {
    AnalogModel ring(100 + fcw);
    ring.fcw = fcw;
    ring.scale = scale_for(4, 544.0, 100.0 * fcw);
    Outputs out{0, fcw - 1, 4, 16, 32, 16, 16, 1, 0};
    for (int i = 0; i < 60; i++) ring.settle(out);
    int wrong = 0;
    for (int injected = 0; injected < 2; injected++) {
      out.inject = injected;
      for (int i = 0; i < 64; i++) {
        Inputs in = ring.decide(out);
        if (i >= 2 && in.count != fcw - 1) wrong++;
      }
    }
    bench.check(wrong == 0, "FCW " + std::to_string(fcw) + ": every window reads K, free-running and injected");

    double worst;
    cold_start(bench, fcw, worst);
    bench.check(bench.dsar_cycles == SEARCH_CYCLES, "FCW " + std::to_string(fcw) + ": injection on at the first verify");
    double first = bench.inject_offsets.empty() ? 1.0 : bench.inject_offsets.front();
    bench.check(first < RANGE_FAST && first > RANGE_SLOW, "FCW " + std::to_string(fcw) + ": injection on inside the lock range");
    text += (text.empty() ? "" : ", ") + std::string("FCW ") + std::to_string(fcw) + " injected at " + percent(first);
  }
  return text;
}

// Calibrate the DCDL where a free-running clear would be late
// At FCW 6 the CAL decision of a free-running ring is ready after the
// 4.5 ns sample for most clear phases, so DCAL must run injected.
std::string dcal_late_phase(Bench &bench) {
  double worst_error = 0.0;
  int late = 0;
  for (int fcw : {6, 8}) {
    for (int run = 0; run < 3; run++) {
      double worst;
      cold_start(bench, fcw, worst);
      bench.check(!bench.dcal_errors.empty(), "DCAL ran");
      if (bench.dcal_errors.empty()) continue;
      double error = bench.dcal_errors.front();
      worst_error = std::fmax(worst_error, std::fabs(error));
      late += bench.dcal_late.front();
      bench.check(std::fabs(error) <= DCAL_LIMIT, "FCW " + std::to_string(fcw) + ": DCAL ends within 8 ps of T0");
    }
  }
  char text[96];
  std::snprintf(text, sizeof text, "worst DCAL error %.1f ps over six starts, %d late CAL decisions", worst_error, late);
  return text;
}

// Stop the ring with the extractor as drawn
// Without a clear the capture keeps the last count, K, so the logic cannot
// see the stop. The case stays as a listed miss until the extractor gives
// 0 for a window without a clear.
std::string ring_stops_count_held(Bench &bench) {
  double worst;
  bench.model.count_held = true;
  cold_start(bench, 8, worst);
  bench.visited.clear();
  bench.model.stopped = true;
  long dropped = -1;
  for (int i = 0; i < 200 && dropped < 0; i++) {
    bench.run_cycle();
    if (!bench.en()) dropped = i + 1;
  }
  bench.check(dropped >= 8 && dropped <= 12, "EN falls after eight slots without edge K");
  return "EN low after " + std::to_string(dropped) + " cycles, " + bench.path();
}

// Hold injection off at the edges of the count window at FCW 6
// The word sits at its top with the ring 2.5 % slow, or at its bottom with
// the ring 0.9 % fast, in an overridden band.
std::string window_edges(Bench &bench) {
  std::string text;
  struct Edge {
    const char *name;
    int band;
    double word_value;
    double mhz;
  };
  for (const Edge &edge : {Edge{"top 2.5 % slow", 2, 1055.0, 600.0 * 0.975}, Edge{"bottom 0.9 % fast", 3, 0.0, 600.0 * 1.009}}) {
    bench.model.scale = scale_for(edge.band, edge.word_value, edge.mhz);
    bench.reset();
    bench.write(CTRL, 0x36);
    bench.write(BAND, 0x08 | edge.band);
    bench.run(3000);
    std::string name = edge.name;
    bench.check(bench.inject_offsets.empty(), name + ": injection stays off");
    bench.check((bench.status() & 0x04) != 0, name + ": no-band flag raised");
    bench.check(bench.acquire_failed() && bench.state() == IDLE && !bench.en(), name + ": gives up with EN low");
    text += (text.empty() ? "" : ", ") + name + " " + bench.path();
  }
  return text;
}

// Drift one edge fast between the last trial and the verify
std::string verify_drift(Bench &bench) {
  std::string text;
  for (int fcw : {6, 8}) {
    double base = bench.model.scale;
    bench.hook = [fcw](Bench &b) {
      if (b.dsar_cycles == 443 && b.state() == DSAR) b.model.scale *= 1.0 + 1.0 / (32.0 * fcw);
    };
    double worst;
    cold_start(bench, fcw, worst);
    bench.hook = nullptr;
    bench.check(bench.dsar_cycles == SEARCH_CYCLES, "FCW " + std::to_string(fcw) + ": the verify passes after the drift");
    double first = bench.inject_offsets.empty() ? 1.0 : bench.inject_offsets.front();
    text += (text.empty() ? "" : ", ") + std::string("FCW ") + std::to_string(fcw) + " injected at " + percent(first);
    bench.model.scale = base;
  }
  return text;
}

// Miss every verify
// The ring runs 3 % fast during each verify trial. Two retries are allowed,
// then the logic stops with EN low and the acquisition-failed bit, and a
// restart clears it.
std::string verify_keeps_missing(Bench &bench) {
  bench.hook = [](Bench &b) {
    bool verifying = b.state() == DSAR && (b.dsar_cycles - 1) % SEARCH_CYCLES >= 442;
    b.model.scale = verifying ? 1.03 : 1.0;
  };
  bench.reset();
  for (int i = 0; i < 3000 && bench.state() != IDLE; i++) bench.run_cycle();
  bench.hook = nullptr;
  bench.model.scale = 1.0;
  bench.check(bench.inject_offsets.empty(), "injection stays off");
  bench.check(bench.dsar_cycles == 3 * SEARCH_CYCLES, "three searches, two of them retries");
  bench.check(bench.state() == IDLE && !bench.en(), "stops with EN low");
  bench.check(bench.acquire_failed(), "acquisition-failed bit set");
  std::string path = bench.path();
  long stopped = bench.cycle;
  bench.run(50);
  bench.check(bench.state() == IDLE && !bench.en(), "stays stopped");
  bench.write(COMMAND, 0x02);
  bench.check(!bench.acquire_failed(), "restart clears the bit");
  double worst;
  long at = bench.lock(LOCK_LIMIT, worst);
  bench.check(at >= 0 && worst <= T1_LIMIT, "locks after the restart");
  return "stopped at cycle " + std::to_string(stopped) + ", " + path + ", then " + figures(at, worst);
}

// Start the ring 100 ns after EN
// The first trial's settle windows must not count as a stopped ring.
std::string ring_starts_late(Bench &bench) {
  bench.model.start_delay = 10;
  double worst;
  long at = cold_start(bench, 8, worst);
  bench.check(bench.restarts() == 0, "no restart");
  bench.check(bench.path() == "BIAS>BAND>DSAR>DCAL>TRACK", "sequence BIAS, BAND, DSAR, DCAL, TRACK");
  return figures(at, worst) + ", " + bench.path();
}

// Never start the ring
// Three restarts, then EN stays low with the ring-dead bit.
std::string ring_never_starts(Bench &bench) {
  bench.model.start_delay = 1000000000L;
  bench.reset();
  bench.run(2000);
  int rises = bench.en_rises;
  bench.check(rises == 4, "EN rises four times, three of them restarts");
  bench.check(bench.restarts() == 3, "STATUS counts three restarts");
  bench.check(bench.ring_dead() && bench.state() == IDLE && !bench.en(), "gives up with EN low and the ring-dead bit");
  return "EN rose " + std::to_string(rises) + " times, " + bench.path();
}

// Write a restart during standby
// EN must stay low until the exit, which then goes through BAND.
std::string restart_in_standby(Bench &bench) {
  double worst;
  cold_start(bench, 8, worst);
  bench.command(0x78);
  bench.run(10);
  bench.write(COMMAND, 0x02);
  bool low = true;
  for (int i = 0; i < 20; i++) {
    low = low && !bench.en();
    bench.run_cycle();
  }
  bench.check(low && bench.state() == STANDBY, "EN low and STANDBY after the restart");
  bench.visited.clear();
  bench.command(0x38);
  bench.check(bench.state() == BAND_SEARCH, "exit enters BAND");
  long at = bench.lock(LOCK_LIMIT, worst);
  bench.check(at >= 0 && worst <= T1_LIMIT, "locks after the search");
  return figures(at, worst) + ", " + bench.path();
}

// Watch the DCDL code across its seams in TRACK
// Each change of DC is a seam crossing, and the delay asked for is one fine
// step beyond the code before it. The code must land within two fine steps
// of that delay once COMMAND bit 5 shows that DF is no longer searched, at
// most ten cycles (five CAL decisions) later. Outside a search no CAL
// decision may move the line by more than two fine steps. Places are in
// fine steps from code 0.
struct SeamWatch {
  long from = 0;
  int last_dc = -1;
  double last_place = 0.0;
  bool was_searching = false;
  bool pending = false;
  long crossed_at = -1;
  double asked = 0.0;
  int carries = 0;
  int borrows = 0;
  int long_searches = 0;
  double worst_landing = 0.0;
  double worst_move = 0.0;
  double worst_line = 0.0;
  double worst_t1 = 0.0;
  bool lock_dropped = false;

  void watch(Bench &bench) {
    Outputs out = bench.outputs();
    const AnalogModel &model = bench.model;
    double place = model.dcdl_position[out.dc] + out.df;
    bool searching = (bench.read(COMMAND) & 0x20) != 0;
    bool crossing = last_dc >= 0 && out.dc != last_dc;

    // Judge the landing of the last crossing
    if (pending && !crossing && !searching) {
      worst_landing = std::fmax(worst_landing, std::fabs(place - asked));
      pending = false;
    } else if (pending && bench.cycle > crossed_at + LANDING_CYCLES) {
      long_searches++;
      pending = false;
    }
    if (crossing) {
      if (pending) worst_landing = std::fmax(worst_landing, std::fabs(last_place - asked));
      bool up = out.dc > last_dc;
      (up ? carries : borrows)++;
      asked = last_place + (up ? 1.0 : -1.0);
      crossed_at = bench.cycle;
      pending = true;
      if (!searching) {
        worst_landing = std::fmax(worst_landing, std::fabs(place - asked));
        pending = false;
      }
    }

    // Judge every other step of the line
    if (last_dc >= 0 && !crossing && !searching && !was_searching && bench.cycle >= from)
      worst_move = std::fmax(worst_move, std::fabs(place - last_place));
    last_dc = out.dc;
    last_place = place;
    was_searching = searching;
    if (bench.cycle < from) return;
    if (!searching) worst_line = std::fmax(worst_line, std::fabs(model.delay(out) - model.period(out)) / model.dcdl_step);
    worst_t1 = std::fmax(worst_t1, std::fabs(model.t1_minus_t0(out)));
    if (!bench.locked()) lock_dropped = true;
  }

  // Check the crossings against the two-step rule
  void judge(Bench &bench) const {
    bench.check(worst_landing <= SEAM_LIMIT, "each crossing lands within two fine steps of the asked delay");
    bench.check(long_searches == 0, "each search ends within five CAL decisions");
    bench.check(worst_move <= SEAM_LIMIT, "no other CAL decision moves the line by more than two fine steps");
  }

  std::string summary() const {
    char text[200];
    std::snprintf(text, sizeof text,
                  "%d borrows, %d carries, landing within %.0f steps, largest other move %.0f steps, "
                  "line within %.1f steps of T0, worst |T1-T0| %.1f ps",
                  borrows, carries, worst_landing, worst_move, worst_line, worst_t1);
    return text;
  }
};

// Lengthen or shorten the line by a drift of VRD, one fine step every 40 cycles
void drift_line(Bench &bench, double steps, SeamWatch &seam) {
  double start = bench.model.dcdl_offset;
  int cycles = static_cast<int>(std::fabs(steps) * DRIFT_CYCLES_PER_STEP);
  for (int i = 1; i <= cycles; i++) {
    bench.model.dcdl_offset = start + bench.model.dcdl_step * steps * i / cycles;
    bench.run_cycle();
    seam.watch(bench);
  }
}

void hold_line(Bench &bench, int cycles, SeamWatch &seam) {
  for (int i = 0; i < cycles; i++) {
    bench.run_cycle();
    seam.watch(bench);
  }
}

// Place T0 at FCW 8 a given number of fine steps above code (DC, 0)
void place_t0(Bench &bench, int dc, double steps) {
  bench.model.dcdl_offset = 1250.0 - bench.model.dcdl_step * (bench.model.dcdl_position[dc] + steps);
}

// Cross the seam below DC in TRACK at a corner's ratios
// T0 sits 3.5 fine steps above code (DC, 0). After lock the line grows by
// eight fine steps, so CAL borrows across the seam, and then shrinks until
// T0 lies three steps past the top of DC - 1, so CAL carries back.
std::string seam_track(Bench &bench, const DcdlCorner &corner, int dc) {
  bench.model.use_dcdl(corner);
  place_t0(bench, dc, 3.5);
  double worst;
  long at = cold_start(bench, 8, worst);
  Outputs locked_at = bench.outputs();
  bench.check(locked_at.dc == dc, "DCAL ends at DC " + std::to_string(dc));
  double ratio = corner.coarse_steps[dc - 1];

  SeamWatch seam;
  seam.from = bench.cycle;
  drift_line(bench, 8.0, seam);
  hold_line(bench, 100, seam);
  drift_line(bench, ratio - 38.5 - 8.0, seam);
  hold_line(bench, 200, seam);

  bench.check(seam.borrows >= 1 && seam.carries >= 1, "the code borrows and carries across the seam");
  seam.judge(bench);
  bench.check(seam.worst_t1 <= T1_LIMIT, "|T1-T0| within 15 ps");
  bench.check(!seam.lock_dropped && (bench.status() & 0x02) == 0, "lock kept");
  char text[96];
  std::snprintf(text, sizeof text, "%s, %.0f fine steps from DC %d to %d, lock at cycle %ld, ", corner.name, ratio, dc - 1,
                dc, at);
  return text + seam.summary();
}

// Swing the line across the seam three times while locked
// Every crossing searches DF with the BBPD's TRACK decisions ignored, and
// the lock flag must stay up through all of them.
std::string seam_search_locked(Bench &bench) {
  const int dc = 2;
  place_t0(bench, dc, 3.5);
  double worst;
  cold_start(bench, 8, worst);
  double ratio = DCDL_TT.coarse_steps[dc - 1];
  SeamWatch seam;
  seam.from = bench.cycle;
  bench.check(bench.locked(), "locked before the swings");
  for (int swing = 0; swing < 3; swing++) {
    drift_line(bench, 8.0, seam);
    drift_line(bench, ratio - 38.5 - 8.0, seam);
    drift_line(bench, 38.5 - ratio, seam);
  }
  hold_line(bench, 400, seam);
  bench.check(seam.borrows + seam.carries >= 6, "six seam crossings or more");
  bench.check(!seam.lock_dropped, "lock flag up through every search");
  bench.check((bench.status() & 0x02) == 0, "loss-of-lock bit clear");
  seam.judge(bench);
  bench.check(seam.worst_t1 <= T1_LIMIT, "|T1-T0| within 15 ps");
  return seam.summary();
}

// Leave standby with DF at 30
// At ss_hot's ratios T0 starts at DF 10.5 of DC 1, whose coarse step is 26
// fine steps, and the line then shrinks by 20 fine steps, so DF tracks up
// to 30 and 31. Standby is entered with DF at 30. After the exit the first
// CAL decisions must not throw the code across the seam.
std::string standby_exit_df30(Bench &bench) {
  const int dc = 1;
  bench.model.use_dcdl(DCDL_SS_HOT);
  place_t0(bench, dc, 10.5);
  double worst;
  cold_start(bench, 8, worst);
  SeamWatch seam;
  drift_line(bench, -20.0, seam);
  // Enter standby just after a CAL capture has moved the line, so no DCDL
  // update is still due when the command lands.
  for (int i = 0; i < 200 && !(bench.outputs().df == 30 && bench.last_capture_slot() == 1); i++) bench.run_cycle();
  bench.check(bench.locked(), "locked before standby");
  bench.command(0x78);
  Outputs held = bench.outputs();
  bench.check(held.dc == dc && held.df == 30, "DF held at 30 in standby");
  bench.run(10000);
  bench.command(0x38);
  bench.check(bench.state() == TRACK, "the exit resumes TRACK");

  SeamWatch exit;
  exit.from = bench.cycle + 16;
  hold_line(bench, 600, exit);
  exit.judge(bench);
  bench.check(exit.worst_t1 <= T1_LIMIT, "|T1-T0| within 15 ps from 16 cycles after exit");
  bench.check(!exit.lock_dropped, "lock kept after the exit");
  return "held DC " + std::to_string(held.dc) + " DF " + std::to_string(held.df) + ", after exit " + exit.summary();
}

}  // namespace

// Lock under the tuning current's noise
// The logic starts from a preload at the lock word with the DCDL on T0 and
// runs until it reports lock without noise; then VR takes one noise sample
// a cycle, read as doubles. Prints the exits from TRACK, and writes T1 - T0
// in ps of the first cycles as doubles.
int noise_run(char **args) {
  std::string name = args[0];
  const DcdlCorner *corner = name == "tt" ? &DCDL_TT : name == "ss_hot" ? &DCDL_SS_HOT
                             : name == "ff_cold" ? &DCDL_FF_COLD : nullptr;
  double gain_ps = std::atof(args[1]);
  double lag_ns = std::atof(args[2]);
  double lock_word = std::atof(args[3]);
  uint32_t seed = static_cast<uint32_t>(std::atol(args[6]));
  long record = std::atol(args[7]);
  if (!corner || !(gain_ps > 0.0) || !(lag_ns > 0.0) || !(lock_word > 64.0 && lock_word < 1000.0) || record < 0) {
    std::printf("noise: bad arguments for corner %s\n", name.c_str());
    return 2;
  }
  std::vector<double> noise;
  FILE *in = std::fopen(args[4], "rb");
  if (!in) {
    std::printf("noise: cannot read %s\n", args[4]);
    return 2;
  }
  double block[4096];
  size_t got;
  while ((got = std::fread(block, sizeof(double), 4096, in)) > 0) noise.insert(noise.end(), block, block + got);
  bool whole = std::feof(in) && !std::ferror(in);
  std::fclose(in);
  bool finite = std::all_of(noise.begin(), noise.end(), [](double x) { return std::isfinite(x); });
  if (!whole || !finite || noise.size() < 1024 || static_cast<size_t>(record) > noise.size()) {
    std::printf("noise: %s holds %zu samples, not all finite or fewer than asked\n", args[4], noise.size());
    return 2;
  }

  Bench bench("noise_" + name, seed);
  AnalogModel &model = bench.model;
  model.use_dcdl(*corner);
  model.gain_ps = gain_ps;
  model.lock_word = lock_word;
  model.lag = 1.0 - std::exp(-AnalogModel::T_REF / (1000.0 * lag_ns));
  model.supply_word = lock_word;
  bench.reset();

  // Preload the lock word and the DCDL code nearest T0
  int word = static_cast<int>(std::lround(lock_word));
  int m = std::min(word / 32, 31);
  int l = word - 32 * m;
  if (l < 32 && m > 0) {
    m--;
    l += 32;
  }
  double t0 = AnalogModel::T_REF / 8.0;
  int best_dc = 0, best_df = 0;
  for (int dc = 0; dc < 32; dc++) {
    for (int df = 0; df < 32; df++) {
      if (std::fabs(model.delay(dc, df) - t0) < std::fabs(model.delay(best_dc, best_df) - t0)) {
        best_dc = dc;
        best_df = df;
      }
    }
  }
  preload(bench, 4, m, l, best_dc, best_df);
  long settle = 0;
  while (!bench.locked() && settle < 4000) {
    bench.run_cycle();
    settle++;
  }
  if (!bench.locked()) {
    std::printf("noise: corner %s seed %u never locked without noise\n", name.c_str(), seed);
    return 1;
  }

  // Run with one noise sample a cycle
  std::vector<double> errors;
  errors.reserve(record);
  int exits = 0;
  for (double sample : noise) {
    model.word_noise = sample;
    bool tracking = bench.state() == TRACK;
    bench.run_cycle();
    if (tracking && bench.state() != TRACK) exits++;
    if (static_cast<long>(errors.size()) < record) errors.push_back(model.t1_minus_t0(bench.outputs()));
  }
  FILE *out = std::fopen(args[5], "wb");
  if (!out || std::fwrite(errors.data(), sizeof(double), errors.size(), out) != errors.size()) {
    std::printf("noise: cannot write %s\n", args[5]);
    if (out) std::fclose(out);
    return 2;
  }
  std::fclose(out);
  std::printf("noise: corner %s seed %u lock %ld cycles %zu exits %d\n", name.c_str(), seed, settle,
              noise.size(), exits);
  return 0;
}

int main(int argc, char **argv) {
  if (argc == 10 && std::string(argv[1]) == "--noise") return noise_run(argv + 2);
  if (argc != 1) {
    std::printf("usage: logic_bench, or logic_bench --noise CORNER GAIN_PS LAG_NS LOCK_WORD NOISE OUT SEED RECORD\n");
    return 2;
  }
  Verilated::commandArgs(argc, argv);

  struct Case {
    const char *name;
    std::function<std::string(Bench &)> run;
  };
  const std::vector<Case> cases = {
      {"cold_start_fcw8", [](Bench &b) { return cold(b, 8); }},
      {"cold_start_fcw7", [](Bench &b) { return cold(b, 7); }},
      {"cold_start_fcw6", [](Bench &b) { return cold(b, 6); }},
      {"calibration_fails", calibration_fails},
      {"ring_2x_fast", [](Bench &b) { return ring_far_off(b, 2.0, 2); }},
      {"ring_2x_slow", [](Bench &b) { return ring_far_off(b, 0.5, 6); }},
      {"preload_2x_fast", [](Bench &b) { return preload_far_off(b, true, 4); }},
      {"preload_2x_slow", [](Bench &b) { return preload_far_off(b, false, 4); }},
      {"no_band", no_band},
      {"fcw_change_locked", fcw_change},
      {"loss_of_lock", loss_of_lock},
      {"bad_fcw", bad_fcw},
      {"standby_exit", standby_exit},
      {"standby_before_lock", standby_before_lock},
      {"fcw_write_in_standby", fcw_in_standby},
      {"ring_stops", ring_stops},
      {"count_convention", count_convention},
      {"dcal_late_phase", dcal_late_phase},
      {"ring_stops_count_held", ring_stops_count_held},
      {"window_edges_fcw6", window_edges},
      {"verify_drift", verify_drift},
      {"verify_keeps_missing", verify_keeps_missing},
      {"ring_starts_late", ring_starts_late},
      {"ring_never_starts", ring_never_starts},
      {"restart_in_standby", restart_in_standby},
      {"seam_track_tt", [](Bench &b) { return seam_track(b, DCDL_TT, 2); }},
      {"seam_track_ss_hot", [](Bench &b) { return seam_track(b, DCDL_SS_HOT, 2); }},
      {"seam_track_ff_cold", [](Bench &b) { return seam_track(b, DCDL_FF_COLD, 2); }},
      {"seam_track_widest_step", [](Bench &b) { return seam_track(b, DCDL_TT, 4); }},
      {"seam_search_locked", seam_search_locked},
      {"standby_exit_df30", standby_exit_df30},
  };

  std::printf("logic: %zu cases\n", cases.size());
  std::fflush(stdout);
  uint32_t seed = 1;
  for (const Case &item : cases) {
    Bench bench(item.name, seed++);
    std::string detail = item.run(bench);
    if (bench.failures.empty()) {
      std::printf("case %s: pass: %s\n", item.name, detail.c_str());
    } else {
      std::string reasons;
      for (const std::string &failure : bench.failures) reasons += (reasons.empty() ? "" : "; ") + failure;
      std::printf("case %s: FAIL: %s [%s]\n", item.name, reasons.c_str(), detail.c_str());
    }
    std::fflush(stdout);
  }
  std::printf("logic: done\n");
  return 0;
}
