// ---------------------------------------------------------------------------
// rx14_bench.cpp  Clocks, bus and cases of the logic bench
// ---------------------------------------------------------------------------

#include "Vrx14_tb.h"
#include "Vrx14_tb__Dpi.h"
#include "verilated.h"

#include "rx14_ami.h"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

namespace {

// ---------------------------------------------------------------------------
// Logic constants
// ---------------------------------------------------------------------------

constexpr long   SETTLE_WORDS   = 1L << 19;
constexpr long   CAL_WAIT       = 3500;
constexpr long   TRIM_TRIALS    = 7;
constexpr long   TRIM_LIMIT     = CAL_WAIT + 3 * 8192;
constexpr long   EQUALIZE_LIMIT = 65536;
constexpr long   BOTH_DEFAULT   = 6000;
constexpr long   CHECK_BITS     = 100000;
constexpr size_t MEAN_WORDS     = 3000;       // end of EQUALIZE, for the mean codes
constexpr double NOISE_RMS      = 1e-3;       // input-referred, as the model's analysis

enum Step { RESET = 0, SETTLE = 1, TRIM = 2, EQUALIZE = 3, CHECK = 4, STOP = 5 };
const char *const STEP_NAMES[] = {"reset", "settle", "trim", "equalize", "check", "stop"};

enum Register : uint8_t {
    CTRL    = 0x00, STATUS = 0x04, MODEL  = 0x08, OVR    = 0x0C, OVRTRIM = 0x10,
    CODES   = 0x14, TRIMS  = 0x18, LMS    = 0x1C, BOTH   = 0x20, VOTE    = 0x24,
    ERRCNT  = 0x28, BITCNT = 0x2C, CHKCTL = 0x30,
};

constexpr uint32_t LMS_DEFAULT     = 2 | (3 << 8) | (6 << 16);
constexpr uint32_t VOTE_DEFAULT    = 1023;
constexpr uint32_t MODEL_FIELDS    = 0xFF3F07;    // boost, tap, thr
constexpr uint32_t OVR_FIELDS      = 0x3FF3F07;   // and cal, dcocen
constexpr int      ERROR_LIMIT_BIT = 10;          // STATUS
constexpr int      TAP_TOP         = 63;
constexpr int      THR_TOP         = 255;

// ---------------------------------------------------------------------------
// Model handle seen by the testbench through DPI-C
// ---------------------------------------------------------------------------

void  *model_handle = nullptr;
double model_phase  = 0.0;

}  // namespace

extern "C" void *bench_model() { return model_handle; }
extern "C" double bench_phase() { return model_phase; }

namespace {

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

struct Settings {
    std::string params, pulse, trace;
    std::vector<std::string> cases;
    int    boost = -1, tap = -1, thr = -1;
    double clock_phase_ps = NAN;
    long long seed = 1;
    int    vote = 0;                          // bring-up and train; 0 keeps the default
    double offsets_mv[3] = {15.0, -12.0, 9.0};
    bool   train = false;
};

[[noreturn]] void refuse(const std::string &text)
{
    std::fprintf(stderr, "rx14_logic: %s\n", text.c_str());
    std::exit(2);
}

double model_value(const Settings &s, const char *key)
{
    double value = 0.0;
    char message[512];
    if (rx14_value(s.params.c_str(), key, 0, &value, message, sizeof message) != 0)
        refuse(message);
    return value;
}

// Sampling instant modulo 2 UI: the bench clock crossing plus the clock path
double sampling_phase(const Settings &s)
{
    double ui = model_value(s, "ui_s");
    double delay = model_value(s, "clock_delay_s");
    return std::fmod(s.clock_phase_ps * 1e-12 + delay, 2 * ui);
}

// ---------------------------------------------------------------------------
// Case report
// ---------------------------------------------------------------------------
// Figures print as CASE_NAME = NUMBER, failed checks as "fail: CASE: text".
// The train mode prints bare names.

class Report {
  public:
    Report(std::string name, bool bare) : name_(std::move(name)), bare_(bare) {}

    void figure(const std::string &key, double value)
    {
        std::string full = bare_ ? key : name_ + "_" + key;
        if (value == std::floor(value) && std::fabs(value) < 1e15)
            std::printf("%s = %lld\n", full.c_str(), static_cast<long long>(value));
        else
            std::printf("%s = %.6g\n", full.c_str(), value);
    }

    bool check(bool ok, const std::string &text)
    {
        if (!ok) {
            std::printf("fail: %s: %s\n", name_.c_str(), text.c_str());
            ++failures_;
        }
        return ok;
    }

    void add(int count) { failures_ += count; }
    int failures() const { return failures_; }

  private:
    std::string name_;
    bool bare_;
    int failures_ = 0;
};

std::string text(const char *format, ...) __attribute__((format(printf, 1, 2)));
std::string text(const char *format, ...)
{
    char buffer[512];
    va_list args;
    va_start(args, format);
    std::vsnprintf(buffer, sizeof buffer, format, args);
    va_end(args);
    return buffer;
}

// ---------------------------------------------------------------------------
// Outputs of the logic
// ---------------------------------------------------------------------------

struct Codes {
    int boost, tap, thr, trime, trimo, trimx, cal, dcocen;

    bool operator==(const Codes &o) const
    {
        return boost == o.boost && tap == o.tap && thr == o.thr && trime == o.trime
            && trimo == o.trimo && trimx == o.trimx && cal == o.cal && dcocen == o.dcocen;
    }
    bool operator!=(const Codes &o) const { return !(*this == o); }

    std::string str() const
    {
        return text("boost %d tap %d thr %d trims %d %d %d cal %d dcocen %d", boost, tap, thr,
                    trime, trimo, trimx, cal, dcocen);
    }
};

int signed7(int code) { return code >= 64 ? code - 128 : code; }

// Words of TRIM: the CAL wait, then for each slicer every trial's hold and
// vote, one word for the result and one for the next start
long expected_trim_words(long vote) { return CAL_WAIT + 3 * (TRIM_TRIALS * (vote + 5) + 2); }

// ---------------------------------------------------------------------------
// Bench: clocks, reset, bus and step bookkeeping
// ---------------------------------------------------------------------------

class Bench {
  public:
    explicit Bench(FILE *trace = nullptr) : context_(new VerilatedContext), trace_(trace)
    {
        top_.reset(new Vrx14_tb(context_.get()));
        top_->ck1g75 = 0;
        top_->ck875 = 0;
        top_->rst = 0;
        top_->psel = 0;
        top_->penable = 0;
        top_->pwrite = 0;
        top_->paddr = 0;
        top_->pwdata = 0;
        top_->inject = 0;
        top_->eval();
        if (trace_)
            std::fprintf(trace_, "# words tap thr trim_even trim_odd trim_error step\n");
    }

    ~Bench() { top_->final(); }

    Vrx14_tb &top() { return *top_; }

    Codes codes() const
    {
        return {top_->boost, top_->tap, top_->thr, signed7(top_->trime), signed7(top_->trimo),
                signed7(top_->trimx), top_->cal, top_->dcocen};
    }

    int step() const { return top_->step; }
    int status() const { return top_->status; }
    long words() const { return words_; }
    long step_words(int step) const { return step_words_[step]; }
    long entered(int step) const { return entered_.count(step) ? entered_.at(step) : -1; }
    const Codes &equalize_start() const { return equalize_start_; }

    // Mean tap and threshold over the last words of EQUALIZE
    std::pair<double, double> equalize_mean(size_t last) const
    {
        size_t count = std::min(last, equalize_codes_.size());
        double tap = 0.0, thr = 0.0;
        for (size_t i = equalize_codes_.size() - count; i < equalize_codes_.size(); ++i) {
            tap += equalize_codes_[i].first;
            thr += equalize_codes_[i].second;
        }
        if (!count)
            return {NAN, NAN};
        return {tap / count, thr / count};
    }

    // Power-on: RST asserts with the clocks stopped, as the dividers are
    // held, and releases before they start.
    void reset()
    {
        top_->rst = 1;
        top_->eval();
        top_->rst = 0;
        top_->eval();
        clear_steps();
    }

    void assert_reset()
    {
        top_->rst = 1;
        top_->eval();
    }

    void release_reset()
    {
        top_->rst = 0;
        top_->eval();
        clear_steps();
    }

    // One ck875 period: both clocks rise together, then ck1g75 alone
    void cycle()
    {
        half(1, 1);
        half(0, 1);
        half(1, 0);
        half(0, 0);
        observe();
    }

    void run(long count)
    {
        for (long i = 0; i < count; ++i)
            cycle();
    }

    // Runs until done() holds after a cycle, at most limit cycles
    bool run_until(const std::function<bool()> &done, long limit)
    {
        for (long i = 0; i < limit; ++i) {
            if (done())
                return true;
            cycle();
        }
        return done();
    }

    // APB: setup phase, then access phase; prdata is read in the access phase
    uint32_t read(uint8_t address)
    {
        top_->psel = 1;
        top_->penable = 0;
        top_->pwrite = 0;
        top_->paddr = address;
        cycle();
        top_->penable = 1;
        top_->eval();
        uint32_t value = top_->prdata;
        cycle();
        top_->psel = 0;
        top_->penable = 0;
        return value;
    }

    void write(uint8_t address, uint32_t value)
    {
        top_->psel = 1;
        top_->penable = 0;
        top_->pwrite = 1;
        top_->paddr = address;
        top_->pwdata = value;
        cycle();
        top_->penable = 1;
        cycle();
        top_->psel = 0;
        top_->penable = 0;
        top_->pwrite = 0;
    }

    void inject()
    {
        top_->inject = !top_->inject;
    }

    // Last row, so a plot runs to the end of the case
    void end_trace()
    {
        if (trace_) {
            Codes c = codes();
            std::fprintf(trace_, "%ld %d %d %d %d %d %d\n", words_, c.tap, c.thr, c.trime, c.trimo,
                         c.trimx, step());
        }
    }

  private:
    void half(int fast, int slow)
    {
        top_->ck1g75 = fast;
        top_->ck875 = slow;
        context_->timeInc(1);
        top_->eval();
    }

    void clear_steps()
    {
        words_ = 0;
        for (long &count : step_words_) count = 0;
        entered_.clear();
        equalize_codes_.clear();
        last_step_ = -1;
    }

    void observe()
    {
        ++words_;
        int now = top_->step;
        if (now >= 0 && now <= 7)
            ++step_words_[now];
        if (now != last_step_) {
            if (!entered_.count(now))
                entered_[now] = words_;
            if (now == EQUALIZE)
                equalize_start_ = codes();
        }
        last_step_ = now;
        if (now == EQUALIZE)
            equalize_codes_.emplace_back(top_->tap, top_->thr);

        if (trace_) {
            Codes c = codes();
            if (c != traced_ || now != traced_step_ || words_ == 1) {
                std::fprintf(trace_, "%ld %d %d %d %d %d %d\n", words_, c.tap, c.thr, c.trime,
                             c.trimo, c.trimx, now);
                traced_ = c;
                traced_step_ = now;
            }
        }
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx14_tb> top_;
    FILE *trace_;
    long words_ = 0;
    long step_words_[8] = {};
    std::map<int, long> entered_;
    int last_step_ = -1;
    Codes equalize_start_{};
    std::vector<std::pair<int, int>> equalize_codes_;
    Codes traced_{};
    int traced_step_ = -1;
};

// ---------------------------------------------------------------------------
// Model for one case
// ---------------------------------------------------------------------------

class ModelRun {
  public:
    ModelRun(const Settings &s, double even_mv, double odd_mv, double error_mv)
    {
        handle_ = rx14_word_open(s.params.c_str(), s.pulse.c_str(), s.seed);
        if (!handle_)
            refuse(std::string("model: ") + rx14_last_error());
        if (rx14_word_analog(handle_, even_mv * 1e-3, odd_mv * 1e-3, error_mv * 1e-3, NOISE_RMS))
            refuse(std::string("model: ") + rx14_last_error());
        model_handle = handle_;
        model_phase = sampling_phase(s);
    }

    void offsets(double even_mv, double odd_mv, double error_mv)
    {
        if (rx14_word_analog(handle_, even_mv * 1e-3, odd_mv * 1e-3, error_mv * 1e-3, NOISE_RMS))
            refuse(std::string("model: ") + rx14_last_error());
    }

    ~ModelRun()
    {
        model_handle = nullptr;
        rx14_word_close(handle_);
    }

  private:
    void *handle_;
};

// ---------------------------------------------------------------------------
// Shared steps
// ---------------------------------------------------------------------------

uint32_t model_register(int boost, int tap, int thr)
{
    return static_cast<uint32_t>(boost) | static_cast<uint32_t>(tap) << 8
         | static_cast<uint32_t>(thr) << 16;
}

Codes codes_register(uint32_t codes, uint32_t trims)
{
    return {static_cast<int>(codes & 7), static_cast<int>(codes >> 8 & 63),
            static_cast<int>(codes >> 16 & 255), signed7(trims & 127), signed7(trims >> 8 & 127),
            signed7(trims >> 16 & 127), static_cast<int>(codes >> 24 & 1),
            static_cast<int>(codes >> 25 & 1)};
}

using Writes = std::vector<std::pair<uint8_t, uint32_t>>;

// Power-on, into SETTLE, MODEL and any other registers written there, on to
// the end of SETTLE
bool start_up(Bench &bench, Report &report, const Settings &s, const Writes &writes = {})
{
    bench.reset();
    if (!report.check(bench.run_until([&] { return bench.step() == SETTLE; }, 64),
                      text("step %d, not SETTLE, 64 words after reset", bench.step())))
        return false;
    uint32_t model = model_register(s.boost, s.tap, s.thr);
    bench.write(MODEL, model);
    for (const auto &w : writes)
        bench.write(w.first, w.second);
    uint32_t back = bench.read(MODEL);
    report.check((back & MODEL_FIELDS) == model, text("MODEL reads %08x after %08x", back, model));
    bool left = bench.run_until([&] { return bench.step() != SETTLE; }, SETTLE_WORDS + 64);
    return report.check(left && bench.step() == TRIM,
                        text("step %d after %ld words of SETTLE", bench.step(),
                             bench.step_words(SETTLE)));
}

// STATUS, CODES and TRIMS read over the bus against the outputs
void check_readback(Bench &bench, Report &report)
{
    Codes driven = bench.codes();
    int step = bench.step(), status = bench.status();
    uint32_t status_reg = bench.read(STATUS);
    uint32_t codes = bench.read(CODES);
    uint32_t trims = bench.read(TRIMS);
    Codes read = codes_register(codes, trims);
    report.check(read == driven, "CODES and TRIMS read " + read.str() + ", outputs " + driven.str());
    report.check(static_cast<int>(status_reg & 7) == step
                     && static_cast<int>(status_reg >> 4 & 15) == status,
                 text("STATUS reads %08x with step %d and status %d", status_reg, step, status));
}

int alarms_since(Bench &bench, int before)
{
    return static_cast<int>(bench.top().alarms) - before + bench.top().model_fault;
}

// ---------------------------------------------------------------------------
// Bring-up through CHECK
// ---------------------------------------------------------------------------

struct BringUp {
    bool reached_check = false;
    long bits = 0, errors = 0;
    int error_limit = -1;
};

BringUp bring_up(Bench &bench, Report &report, const Settings &s, bool train,
                 const std::function<void()> &at_equalize = {})
{
    BringUp result;
    Writes writes;
    if (s.vote)
        writes.emplace_back(VOTE, static_cast<uint32_t>(s.vote));
    if (!start_up(bench, report, s, writes))
        return result;

    // The hook runs in the first word of EQUALIZE, inside its CAL wait
    bench.run_until([&] { return bench.step() >= EQUALIZE; }, TRIM_LIMIT + 64);
    if (bench.step() == EQUALIZE && at_equalize)
        at_equalize();
    bool ended = bench.run_until([&] { return bench.step() >= CHECK; }, EQUALIZE_LIMIT + 64);
    Codes c = bench.codes();
    long trim_words = bench.step_words(TRIM);
    long equalize_words = bench.step_words(EQUALIZE);
    report.figure("boost", c.boost);
    report.figure("tap", c.tap);
    report.figure("thr", c.thr);
    report.figure("trim_even", c.trime);
    report.figure("trim_odd", c.trimo);
    report.figure("trim_error", c.trimx);
    report.figure("status", bench.status());
    report.figure("step", bench.step());
    if (!train) {
        report.figure("words_reset", bench.step_words(RESET));
        report.figure("words_settle", bench.step_words(SETTLE));
        report.figure("words_trim", trim_words);
        report.figure("words_equalize", equalize_words);
        report.figure("thr_start", bench.equalize_start().thr);
    }

    if (!report.check(ended && bench.step() == CHECK,
                      text("step %d, status %d, not CHECK, after %ld words of TRIM and %ld of "
                           "EQUALIZE", bench.step(), bench.status(), trim_words, equalize_words)))
        return result;
    result.reached_check = true;
    report.check(bench.status() == 0, text("status %d in CHECK", bench.status()));
    long vote = s.vote ? s.vote : VOTE_DEFAULT;
    report.check(trim_words == expected_trim_words(vote),
                 text("TRIM took %ld words, not %ld for three searches of %ld trials", trim_words,
                      expected_trim_words(vote), TRIM_TRIALS));
    report.check(equalize_words < EQUALIZE_LIMIT,
                 text("EQUALIZE took %ld words, its time-out", equalize_words));
    report.check(equalize_words >= CAL_WAIT + BOTH_DEFAULT,
                 text("EQUALIZE took %ld words, less than the CAL wait and the joint window",
                      equalize_words));
    Codes start = bench.equalize_start();
    report.check(start.boost == s.boost && start.tap == s.tap && start.thr == s.thr,
                 text("EQUALIZE started at boost %d tap %d thr %d, MODEL holds %d %d %d",
                      start.boost, start.tap, start.thr, s.boost, s.tap, s.thr));
    report.check(c.boost == s.boost, text("boost %d, MODEL holds %d", c.boost, s.boost));
    if (!train) {
        auto mean = bench.equalize_mean(MEAN_WORDS);
        report.figure("tap_mean_end", std::round(mean.first * 100) / 100);
        report.figure("thr_mean_end", std::round(mean.second * 100) / 100);
    }

    // Checker over at least CHECK_BITS bits, counted from CHECK entry
    bench.run(CHECK_BITS / 16 + 8);
    result.bits = bench.read(BITCNT);
    result.errors = bench.read(ERRCNT);
    report.figure("check_bits", result.bits);
    report.figure("check_errors", result.errors);
    report.check(result.bits >= CHECK_BITS, text("checker counted %ld bits", result.bits));
    report.check(result.errors == 0, text("checker counted %ld bit errors in %ld bits",
                                          result.errors, result.bits));
    result.error_limit = bench.read(STATUS) >> ERROR_LIMIT_BIT & 1;
    report.figure("error_limit", result.error_limit);
    check_readback(bench, report);
    return result;
}

// One flipped bit must count, and CHKCTL must clear both counters
void check_checker(Bench &bench, Report &report)
{
    uint32_t before = bench.read(ERRCNT);
    bench.inject();
    bench.run(4);
    uint32_t after = bench.read(ERRCNT);
    report.figure("injected_counted", after - before);
    report.check(after - before >= 1 && after - before <= 3,
                 text("one flipped bit counted %u times", after - before));
    bench.write(CHKCTL, 1);
    uint32_t errors = bench.read(ERRCNT), bits = bench.read(BITCNT);
    report.check(errors == 0 && bits <= 16 * 8,
                 text("CHKCTL clear left %u errors and %u bits", errors, bits));
    bench.run(64);
    bits = bench.read(BITCNT);
    report.check(bits >= 16 * 64, text("checker counted %u bits in 64 words after a clear", bits));
}

// Bring-up with the given slicer offsets (mV). The error slicer's trim
// reaching a limit must set its STATUS bit and nothing more. error_limit is
// the bit expected, or -1 where the corner's trim range decides it, which
// the script checks against the model's table. late_error_mv is added to
// the error slicer's offset on EQUALIZE entry, after its trim.
void case_bringup(const Settings &s, Report &report, const double (&offsets_mv)[3],
                  int error_limit, const std::string &trace_path = "", double late_error_mv = 0.0)
{
    FILE *trace = nullptr;
    if (!trace_path.empty() && !(trace = std::fopen(trace_path.c_str(), "w")))
        refuse("cannot write " + trace_path);
    {
        ModelRun model(s, offsets_mv[0], offsets_mv[1], offsets_mv[2]);
        Bench bench(trace);
        int alarms = bench.top().alarms;
        report.figure("offset_even_mv", offsets_mv[0]);
        report.figure("offset_odd_mv", offsets_mv[1]);
        report.figure("offset_error_mv", offsets_mv[2]);
        report.figure("late_error_mv", late_error_mv);
        report.figure("vote_words", s.vote ? s.vote : VOTE_DEFAULT);
        auto late = [&] {
            model.offsets(offsets_mv[0], offsets_mv[1], offsets_mv[2] + late_error_mv);
        };
        BringUp result = bring_up(bench, report, s, false, late);
        if (result.reached_check) {
            report.check(error_limit < 0 || result.error_limit == error_limit,
                         text("error-trim limit bit %d, expected %d", result.error_limit,
                              error_limit));
            check_checker(bench, report);
        }
        report.figure("model_words", bench.top().model_words);
        report.add(alarms_since(bench, alarms));
        bench.end_trace();
    }
    if (trace)
        std::fclose(trace);
}

// ---------------------------------------------------------------------------
// Error slicer offsets
// ---------------------------------------------------------------------------
// 60 mV is meant to lie inside the trim range at every corner, and 150 mV
// beyond it, where the threshold LMS must take up the rest.

constexpr double ERROR_OFFSET_MV = 60.0;
constexpr double ERROR_LIMIT_MV  = 150.0;

// An error-slicer offset that arrives after the trim, which the threshold
// alone must take up. At tap 0 it asks for the DAC's reach above the one
// level (design review Q1).
constexpr double LATE_ERROR_MV = 20.0;

// ---------------------------------------------------------------------------
// Threshold started far from its equilibrium
// ---------------------------------------------------------------------------
// MODEL's threshold at code 0, its reset value, so the LMS climbs the whole
// way to the one level.

constexpr int FAR_THR = 0;

// ---------------------------------------------------------------------------
// Calibration that cannot succeed
// ---------------------------------------------------------------------------
// The odd slicer is 200 mV off, well beyond the trim range at every corner.

constexpr double CALFAIL_ODD_MV = 200.0;

void case_calfail(const Settings &s, Report &report)
{
    ModelRun model(s, 0.0, CALFAIL_ODD_MV, 0.0);
    Bench bench;
    int alarms = bench.top().alarms;
    report.figure("offset_even_mv", 0.0);
    report.figure("offset_odd_mv", CALFAIL_ODD_MV);
    report.figure("offset_error_mv", 0.0);
    if (start_up(bench, report, s)) {
        long trim_entry = bench.words();
        bool stopped = bench.run_until([&] { return bench.step() != TRIM; }, TRIM_LIMIT + 64);
        long taken = bench.words() - trim_entry;
        Codes held = bench.codes();
        report.figure("status", bench.status());
        report.figure("step", bench.step());
        report.figure("words_trim", taken);
        report.figure("trim_even", held.trime);
        report.figure("trim_odd", held.trimo);
        report.figure("trim_error", held.trimx);
        report.check(stopped && bench.step() == STOP,
                     text("step %d %ld words after TRIM entry, not STOP", bench.step(), taken));
        report.check(bench.status() == 2, text("status %d, not the TRIM code limit", bench.status()));
        report.check(held.trimo == -64 || held.trimo == 63,
                     text("odd trim %d, not at a limit", held.trimo));
        report.check(taken <= TRIM_LIMIT, text("TRIM stopped after %ld words", taken));

        // Codes hold and every register still answers
        bench.run(256);
        report.check(bench.codes() == held && bench.step() == STOP,
                     "codes or step moved in STOP: " + bench.codes().str());
        check_readback(bench, report);
        uint32_t status_reg = bench.read(STATUS);
        report.figure("status_slicer", status_reg >> 8 & 3);
        report.figure("error_limit", status_reg >> ERROR_LIMIT_BIT & 1);
        report.check((status_reg >> 8 & 3) == 1 && (status_reg >> ERROR_LIMIT_BIT & 1) == 0,
                     text("STATUS reads %08x, not the odd slicer without the error-trim limit",
                          status_reg));
        uint32_t model_reg = bench.read(MODEL);
        report.check((model_reg & MODEL_FIELDS) == model_register(s.boost, s.tap, s.thr),
                     text("MODEL reads %08x in STOP", model_reg));
        uint32_t lms = bench.read(LMS), both = bench.read(BOTH), vote = bench.read(VOTE);
        report.check((lms & 0xFF0F0F) == LMS_DEFAULT && (both & 0xFFFF) == BOTH_DEFAULT
                         && (vote & 0xFFF) == VOTE_DEFAULT,
                     text("LMS %08x, BOTH %08x, VOTE %08x in STOP", lms, both, vote));
        uint32_t ctrl = bench.read(CTRL), ovr = bench.read(OVR), ovrtrim = bench.read(OVRTRIM);
        report.check((ctrl & 7) == 0 && ovr == 0 && ovrtrim == 0,
                     text("CTRL %08x, OVR %08x, OVRTRIM %08x in STOP", ctrl, ovr, ovrtrim));
        bench.write(BOTH, 1234);
        both = bench.read(BOTH);
        report.check((both & 0xFFFF) == 1234, text("BOTH reads %u after 1234 in STOP", both));
        uint32_t errors = bench.read(ERRCNT), bits = bench.read(BITCNT);
        report.figure("check_bits", bits);
        report.figure("check_errors", errors);
    }
    report.figure("model_words", bench.top().model_words);
    report.add(alarms_since(bench, alarms));
}

// ---------------------------------------------------------------------------
// Reset in mid-sequence with the clocks stopped
// ---------------------------------------------------------------------------

void case_reset(const Settings &s, Report &report, int at_step, long after)
{
    ModelRun model(s, s.offsets_mv[0], s.offsets_mv[1], s.offsets_mv[2]);
    Bench bench;
    int alarms = bench.top().alarms;
    const Codes defaults{0, 0, 0, 0, 0, 0, 0, 0};
    if (start_up(bench, report, s)) {
        bool reached = bench.run_until([&] { return bench.step() >= at_step; }, TRIM_LIMIT + 64);
        if (report.check(reached && bench.step() == at_step,
                         text("step %d, status %d, not %s", bench.step(), bench.status(),
                              STEP_NAMES[at_step]))) {
            bench.run(after);
            report.figure("stopped_step", bench.step());
            report.figure("stopped_word", bench.words());

            // Clocks stop, RST asserts and releases, then the clocks restart
            bench.assert_reset();
            report.check(bench.step() == RESET && bench.status() == 0 && bench.codes() == defaults,
                         text("in reset: step %d status %d ", bench.step(), bench.status())
                             + bench.codes().str());
            bench.release_reset();
            report.check(bench.step() == RESET && bench.codes() == defaults,
                         text("released, clocks stopped: step %d ", bench.step())
                             + bench.codes().str());
            bool settle = bench.run_until([&] { return bench.step() == SETTLE; }, 64);
            report.figure("words_to_settle", bench.words());
            report.check(settle && bench.status() == 0,
                         text("step %d, status %d 64 words after the clocks restarted",
                              bench.step(), bench.status()));
            Codes seen = bench.codes();
            report.check(seen.boost == 0 && seen.tap == 0 && seen.thr == 0 && seen.trime == 0
                             && seen.trimo == 0 && seen.trimx == 0 && seen.cal == 0
                             && seen.dcocen == 1,
                         "SETTLE after the reset with " + seen.str());

            // Runs on through a whole SETTLE into TRIM
            bool trim = bench.run_until([&] { return bench.step() != SETTLE; }, SETTLE_WORDS + 64);
            report.figure("words_settle", bench.step_words(SETTLE));
            report.check(trim && bench.step() == TRIM,
                         text("step %d after %ld words of SETTLE", bench.step(),
                              bench.step_words(SETTLE)));
            bench.run(64);
            report.figure("step", bench.step());
        }
    }
    report.figure("model_words", bench.top().model_words);
    report.add(alarms_since(bench, alarms));
}

// ---------------------------------------------------------------------------
// EQUALIZE time-out
// ---------------------------------------------------------------------------
// A joint window longer than the time-out cannot end, so EQUALIZE must stop
// on its time-out with status 3.

constexpr uint32_t BOTH_LONGEST = 65535;

void case_equalize_timeout(const Settings &s, Report &report)
{
    ModelRun model(s, s.offsets_mv[0], s.offsets_mv[1], s.offsets_mv[2]);
    Bench bench;
    int alarms = bench.top().alarms;
    if (start_up(bench, report, s, {{BOTH, BOTH_LONGEST}})) {
        bool trimmed = bench.run_until([&] { return bench.step() != TRIM; }, TRIM_LIMIT + 64);
        if (report.check(trimmed && bench.step() == EQUALIZE,
                         text("step %d, status %d after TRIM", bench.step(), bench.status()))) {
            bench.run_until([&] { return bench.step() != EQUALIZE; }, EQUALIZE_LIMIT + 64);
            long taken = bench.step_words(EQUALIZE);
            Codes held = bench.codes();
            report.figure("status", bench.status());
            report.figure("step", bench.step());
            report.figure("words_equalize", taken);
            report.check(bench.step() == STOP && bench.status() == 3,
                         text("step %d, status %d after %ld words of EQUALIZE", bench.step(),
                              bench.status(), taken));
            report.check(std::labs(taken - EQUALIZE_LIMIT) <= 2,
                         text("EQUALIZE stopped after %ld words, not its time-out", taken));
            bench.run(256);
            report.check(bench.codes() == held && bench.step() == STOP,
                         "codes or step moved in STOP: " + bench.codes().str());
            check_readback(bench, report);
        }
    }
    report.figure("model_words", bench.top().model_words);
    report.add(alarms_since(bench, alarms));
}

// ---------------------------------------------------------------------------
// Registers, override, halt and restart
// ---------------------------------------------------------------------------

void case_registers(const Settings &, Report &report)
{
    model_handle = nullptr;
    Bench bench;
    int alarms = bench.top().alarms;
    bench.reset();
    report.check(bench.run_until([&] { return bench.step() == SETTLE; }, 64),
                 text("step %d, not SETTLE, 64 words after reset", bench.step()));

    // Defaults
    struct Default { uint8_t address; uint32_t mask, value; const char *name; };
    const Default defaults[] = {
        {CTRL, 0x7, 0, "CTRL"}, {STATUS, 1u << ERROR_LIMIT_BIT, 0, "STATUS"},
        {LMS, 0xFF0F0F, LMS_DEFAULT, "LMS"},
        {BOTH, 0xFFFF, BOTH_DEFAULT, "BOTH"}, {VOTE, 0xFFF, VOTE_DEFAULT, "VOTE"},
        {ERRCNT, 0xFFFFFFFF, 0, "ERRCNT"}, {BITCNT, 0xFFFFFFFF, 0, "BITCNT"},
    };
    for (const Default &d : defaults) {
        uint32_t value = bench.read(d.address);
        report.check((value & d.mask) == d.value,
                     text("%s reads %08x after reset, expected %08x", d.name, value, d.value));
    }

    // Read and write, then the defaults back
    struct Field { uint8_t address; uint32_t mask; const char *name; };
    const Field fields[] = {
        {MODEL, MODEL_FIELDS, "MODEL"}, {OVR, OVR_FIELDS, "OVR"}, {OVRTRIM, 0x7F7F7F, "OVRTRIM"},
        {LMS, 0xFF0F0F, "LMS"}, {BOTH, 0xFFFF, "BOTH"}, {VOTE, 0xFFF, "VOTE"},
    };
    Codes settle = bench.codes();
    for (const Field &f : fields) {
        for (uint32_t pattern : {0xA5A5A5A5u, 0x5A5A5A5Au}) {
            bench.write(f.address, pattern);
            uint32_t value = bench.read(f.address);
            report.check((value & f.mask) == (pattern & f.mask),
                         text("%s reads %08x after %08x", f.name, value, pattern));
        }
    }
    bench.write(LMS, LMS_DEFAULT);
    bench.write(BOTH, BOTH_DEFAULT);
    bench.write(VOTE, VOTE_DEFAULT);
    for (uint8_t address : {STATUS, CODES, TRIMS, ERRCNT, BITCNT})
        bench.write(address, 0xFFFFFFFF);
    report.check(bench.codes() == settle && bench.step() == SETTLE,
                 "writes to read-only registers moved the outputs: " + bench.codes().str());

    // Override: codes from OVR and OVRTRIM, as driven in CODES and TRIMS
    const Codes forced{5, 17, 200, -64, 63, -5, 0, 1};
    bench.write(OVR, model_register(5, 17, 200) | 1u << 25);
    bench.write(OVRTRIM, 0x40u | 0x3Fu << 8 | 0x7Bu << 16);
    bench.write(CTRL, 4);
    bench.run(4);
    report.check(bench.codes() == forced, "override drives " + bench.codes().str());
    check_readback(bench, report);
    bench.write(CTRL, 0);
    bench.run(4);
    report.check(bench.codes() == settle, "override released drives " + bench.codes().str());

    // Halt, then restart
    bench.write(CTRL, 1);
    bench.run(4);
    report.figure("halt_step", bench.step());
    report.figure("halt_status", bench.status());
    report.check(bench.step() == STOP && bench.status() == 6,
                 text("halt gives step %d status %d", bench.step(), bench.status()));
    check_readback(bench, report);
    bench.write(CTRL, 2);
    uint32_t ctrl = bench.read(CTRL);
    report.check((ctrl & 2) == 0, text("CTRL reads %08x after a restart", ctrl));
    bool again = bench.run_until([&] { return bench.step() == SETTLE; }, 64);
    report.check(again && bench.status() == 0,
                 text("restart gives step %d status %d", bench.step(), bench.status()));
    report.check(bench.top().prbs != 0, "PRBS7 generator word is 0");
    report.add(alarms_since(bench, alarms));
}

// ---------------------------------------------------------------------------
// Train mode for the lane bench
// ---------------------------------------------------------------------------

// The slicers have no offset. The exit status is 1 unless CHECK is reached
// with status 0 and every assertion of the testbench held.
int train(const Settings &s)
{
    Report report("train", true);
    bool passed;
    {
        ModelRun model(s, 0.0, 0.0, 0.0);
        Bench bench;
        int alarms = bench.top().alarms;
        BringUp result = bring_up(bench, report, s, true);
        report.figure("words", bench.words());
        alarms = alarms_since(bench, alarms);
        report.add(alarms);
        passed = result.reached_check && bench.status() == 0 && alarms == 0;
    }
    std::printf("note: sampling phase %.3f ps from the clock phase and the clock path delay\n",
                sampling_phase(s) * 1e12);
    return passed ? 0 : 1;
}

// ---------------------------------------------------------------------------
// Command line
// ---------------------------------------------------------------------------

const char *const USAGE =
    "usage: rx14_logic --params P --pulse Q --boost B --tap T --thr H --phase-ps X\n"
    "                  [--seed N] [--vote N] [--offsets-mv E,O,X] [--trace FILE]\n"
    "                  [--cases bringup,error_offset,error_limit,threshold_reach,\n"
    "                           threshold_far,calfail,reset_trim,reset_equalize,\n"
    "                           equalize_timeout,registers]\n"
    "       rx14_logic --train (same model options)\n"
    "--vote sets the VOTE register in the bring-up cases and the train run only.\n"
    "X is the bench clock phase (CKP crossing after a symbol boundary, modulo 2 UI,\n"
    "as the model bench prints clock_phase_ps); the clock path delay of the\n"
    "parameter file is added to give the model's sampling instant.\n";

std::vector<std::string> split(const std::string &text, char by)
{
    std::vector<std::string> parts;
    std::stringstream in(text);
    for (std::string part; std::getline(in, part, by);)
        parts.push_back(part);
    return parts;
}

double number(const std::string &option, const std::string &value)
{
    char *end = nullptr;
    double v = std::strtod(value.c_str(), &end);
    if (value.empty() || *end != '\0' || !std::isfinite(v))
        refuse(option + ": '" + value + "' is not a number");
    return v;
}

int integer(const std::string &option, const std::string &value, int low, int high)
{
    double v = number(option, value);
    if (v != std::floor(v) || v < low || v > high)
        refuse(text("%s: '%s' is not an integer from %d to %d", option.c_str(), value.c_str(),
                    low, high));
    return static_cast<int>(v);
}

Settings parse(int argc, char **argv)
{
    Settings s;
    s.cases = {"bringup", "error_offset", "error_limit", "threshold_reach", "threshold_far",
               "calfail", "reset_trim", "reset_equalize", "equalize_timeout", "registers"};
    for (int i = 1; i < argc; ++i) {
        std::string option = argv[i];
        if (option == "--train") {
            s.train = true;
            continue;
        }
        if (option == "--help" || option == "-h") {
            std::fputs(USAGE, stdout);
            std::exit(0);
        }
        if (i + 1 >= argc)
            refuse(option + " needs a value\n" + USAGE);
        std::string value = argv[++i];
        if (option == "--params") s.params = value;
        else if (option == "--pulse") s.pulse = value;
        else if (option == "--boost") s.boost = integer(option, value, 0, 7);
        else if (option == "--tap") s.tap = integer(option, value, 0, TAP_TOP);
        else if (option == "--thr") s.thr = integer(option, value, 0, THR_TOP);
        else if (option == "--phase-ps") s.clock_phase_ps = number(option, value);
        else if (option == "--seed") s.seed = integer(option, value, 0, 1 << 30);
        else if (option == "--vote") s.vote = integer(option, value, 1, 4095);
        else if (option == "--trace") s.trace = value;
        else if (option == "--cases") s.cases = split(value, ',');
        else if (option == "--offsets-mv") {
            std::vector<std::string> parts = split(value, ',');
            if (parts.size() != 3)
                refuse("--offsets-mv takes three values, even, odd and error slicer");
            for (int k = 0; k < 3; ++k)
                s.offsets_mv[k] = number(option, parts[k]);
        } else
            refuse("unknown option " + option + "\n" + USAGE);
    }
    if (s.params.empty() || s.pulse.empty() || s.boost < 0 || s.tap < 0 || s.thr < 0
        || std::isnan(s.clock_phase_ps))
        refuse(std::string("--params, --pulse, --boost, --tap, --thr and --phase-ps are needed\n")
               + USAGE);
    return s;
}

}  // namespace

int main(int argc, char **argv)
{
    Settings s = parse(argc, argv);
    if (s.train)
        return train(s);

    std::printf("note: through RESET and SETTLE the logic reads no data, so the bench feeds "
                "the transmitted PRBS7 bits there and runs the model only from TRIM on\n");
    std::printf("note: model noise %.1f mV rms input-referred, sampling phase %.3f ps, seed %lld\n",
                NOISE_RMS * 1e3, sampling_phase(s) * 1e12, s.seed);

    const double error_offset[3] = {s.offsets_mv[0], s.offsets_mv[1], ERROR_OFFSET_MV};
    const double error_limit[3] = {s.offsets_mv[0], s.offsets_mv[1], ERROR_LIMIT_MV};
    Settings far = s;
    far.thr = FAR_THR;
    const std::map<std::string, std::function<void(Report &)>> cases = {
        {"bringup", [&](Report &r) { case_bringup(s, r, s.offsets_mv, 0, s.trace); }},
        {"error_offset", [&](Report &r) { case_bringup(s, r, error_offset, -1); }},
        {"error_limit", [&](Report &r) { case_bringup(s, r, error_limit, 1); }},
        {"threshold_reach",
         [&](Report &r) { case_bringup(s, r, s.offsets_mv, 0, "", LATE_ERROR_MV); }},
        {"threshold_far", [&](Report &r) { case_bringup(far, r, s.offsets_mv, 0); }},
        {"calfail", [&](Report &r) { case_calfail(s, r); }},
        {"reset_trim", [&](Report &r) { case_reset(s, r, TRIM, 1000); }},
        {"reset_equalize", [&](Report &r) { case_reset(s, r, EQUALIZE, CAL_WAIT + 1500); }},
        {"equalize_timeout", [&](Report &r) { case_equalize_timeout(s, r); }},
        {"registers", [&](Report &r) { case_registers(s, r); }},
    };
    for (const std::string &name : s.cases)
        if (!cases.count(name))
            refuse("unknown case " + name);

    int failures = 0;
    for (const std::string &name : s.cases) {
        Report report(name, false);
        cases.at(name)(report);
        report.figure("failures", report.failures());
        std::fflush(stdout);
        failures += report.failures();
    }
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", s.cases.size());
    return 0;
}
