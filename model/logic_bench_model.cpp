// ------------------------------------------------------------------------------
// logic_bench_model.cpp  Loop model as the logic bench's plant
// ------------------------------------------------------------------------------
#include "logic_bench.hpp"
#include "loop_model.hpp"

#include <cmath>
#include <stdexcept>

namespace tulip::bench {

namespace {

// ------------------------------------------------------------------------------
// Fit
// ------------------------------------------------------------------------------

// Comb and gain
constexpr double band0_hz     = 1.45e9;   // band 0 at Vmid
constexpr double band_ratio   = 1.055;    // between band centres
constexpr double loop_gain    = 0.27;     // K = 2 pi s Kpd at Vmid
constexpr double narrow_gain  = 0.21;     // bands of 7.1 % span, as the ring fitted at tt
constexpr double ring_lowest  = 0.2;      // V, ends of the ring curves
constexpr double ring_highest = 1.0;

// The comb and the gain are the plan's, and the filter and divider figures are typical of the
// block benches at tt. Vlo, Vhi and the sampled curve come from the model's own master, so the
// forced limits agree with the phases 0.15 pi and 0.85 pi in the loop.
LoopFit bench_fit(double gain)
{
    LoopFit fit;
    fit.corner   = "logic";
    fit.vdd      = 1.2;
    fit.fref     = 100e6;
    fit.tune_tau = 1e-9;
    fit.hold_tau = 4e-9;

    FilterFit& filter = fit.filter;
    filter.r1c1       = 20e-9;
    filter.phi1_width = 9e-9;
    filter.phi1_end   = 0.5e-9;
    filter.phi2_width = 0.6e-9;
    filter.memory     = 0.02;
    for (int code = 0; code < trim_codes; ++code) {
        filter.update[code] = 0.75 - 0.057 * code;
        filter.share[code]  = 0.97 - 0.003 * code;
    }
    filter.vmid = 0.5 * fit.vdd;

    for (int setting = 0; setting < divide_settings; ++setting) {
        fit.divider_rise[setting] = 0.90e-9 + 0.01e-9 * setting;
        fit.divider_fall[setting] = 0.95e-9 + 0.01e-9 * setting;
    }

    fit.has_master           = true;
    fit.master.tau_charge    = 19e-9;
    fit.master.tau_discharge = 21e-9;
    fit.master.xor_delay     = 0.3e-9;

    const MasterParameters master = master_parameters(fit, fit.master);
    for (int index = 0; index < curve_points; ++index)
        filter.curve[index] = sampled_master(master, curve_phase(index));
    filter.vlo = sampled_master(master, 0.15 * M_PI);
    filter.vhi = sampled_master(master, 0.85 * M_PI);

    const double tuning = gain / (2.0 * M_PI * sampled_slope(master, 0.5 * M_PI));
    for (int band = 0; band < 16; ++band) {
        for (int point = 0; point < 5; ++point) {
            const double vctrl = ring_lowest + (ring_highest - ring_lowest) * point / 4.0;
            fit.ring[band].push_back(
                {vctrl, band0_hz * std::pow(band_ratio, band) *
                            std::exp(tuning * (vctrl - filter.vmid))});
        }
    }
    return fit;
}

// Bands 1 and 2 read 231 to 254 and 251 to 276 counts at Vlo and Vhi, and every band is
// spaced and spans alike. Band 2 reads 258.5 at Vmid, below the middle of its span, so that
// on a ring 1.5 % faster its 16-cycle step still keeps it and the search ends on band 2 with
// band 1 as the neighbour. Its curve is a parabola in ln f from Vlo to Vhi, straight beyond.
LoopFit overlap_fit()
{
    LoopFit fit = bench_fit(loop_gain);
    const double vlo    = fit.filter.vlo;
    const double vhi    = fit.filter.vhi;
    const double ratio  = std::sqrt(251.0 / 231.0 * 276.0 / 254.0);
    const double span   = std::log(std::sqrt(254.0 / 231.0 * 276.0 / 251.0));
    const double band1  = 231.0 * fit.fref / 16.0;
    const double middle = (fit.filter.vmid - vlo) / (vhi - vlo);
    const double share  = std::log(258.5 / 251.0) / std::log(276.0 / 251.0);
    const double linear = (share - middle * middle) / (middle - middle * middle);

    const auto shape = [&](double u) {
        if (u < 0.0)
            return linear * u;
        if (u > 1.0)
            return 1.0 + (2.0 - linear) * (u - 1.0);
        return linear * u + (1.0 - linear) * u * u;
    };
    for (int band = 0; band < 16; ++band) {
        fit.ring[band].clear();
        for (int point = 0; point < 9; ++point) {
            const double vctrl = ring_lowest + (ring_highest - ring_lowest) * point / 8.0;
            const double u     = (vctrl - vlo) / (vhi - vlo);
            fit.ring[band].push_back({vctrl, band1 * std::pow(ratio, band - 1) *
                                                 std::exp(span * (band == 2 ? shape(u) : u))});
        }
    }
    return fit;
}

// ------------------------------------------------------------------------------
// Plant
// ------------------------------------------------------------------------------

class ModelBenchPlant : public BenchPlant {
public:
    explicit ModelBenchPlant(const LoopFit& fit) : fit_(fit), model_(fit_), ring_(fit_.ring) {}

    Plant& plant() override { return model_; }

    double window_count(int band, int hold_sel) const override
    {
        const double levels[] = {fit_.filter.vlo, fit_.filter.vmid, fit_.filter.vhi};
        if (hold_sel < 1 || hold_sel > 3)
            throw std::invalid_argument("hold_sel out of range: " + std::to_string(hold_sel));
        return speed_ * ring_.frequency(band, levels[hold_sel - 1]) / 2.0 * 32.0 / fit_.fref;
    }

    void set_speed(double speed) override
    {
        speed_ = speed;
        model_.set_ring_scale(speed);
    }

private:
    LoopFit   fit_;
    LoopModel model_;
    RingTable ring_;
    double    speed_ = 1.0;
};

}  // namespace

std::unique_ptr<BenchPlant> make_model_plant(Comb comb)
{
    if (comb == Comb::overlap)
        return std::make_unique<ModelBenchPlant>(overlap_fit());
    return std::make_unique<ModelBenchPlant>(bench_fit(comb == Comb::narrow ? narrow_gain : loop_gain));
}

}  // namespace tulip::bench
