#include "characterise.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace ecmis;

namespace {

// a bilinear table whose corners all differ: every midpoint is exact
GridSamples bilinear(long slews, long loads)
{
    auto value = [](double s, double l) { return 100e-12 + 20e-12 * s + 7e-12 * l + 3e-12 * s * l; };
    GridSamples samples;
    samples.on_grid.resize(slews, loads);
    samples.mid_slew.resize(slews - 1, loads);
    samples.mid_load.resize(slews, loads - 1);
    samples.centre.resize(slews - 1, loads - 1);
    for (long s = 0; s < slews; ++s)
        for (long l = 0; l < loads; ++l) {
            samples.on_grid(s, l) = value(s, l);
            if (s + 1 < slews)
                samples.mid_slew(s, l) = value(s + 0.5, l);
            if (l + 1 < loads)
                samples.mid_load(s, l) = value(s, l + 0.5);
            if (s + 1 < slews && l + 1 < loads)
                samples.centre(s, l) = value(s + 0.5, l + 0.5);
        }
    return samples;
}

}

TEST(Refine, BilinearTableNeedsNothing)
{
    auto samples = bilinear(4, 5);
    std::set<size_t> slews, loads;
    find_gaps(samples, slews, loads);
    EXPECT_TRUE(slews.empty());
    EXPECT_TRUE(loads.empty());
}

TEST(Refine, LastSlewIntervalJustPastTheBound)
{
    auto samples = bilinear(4, 5);
    double middle = samples.mid_slew(2, 4);
    samples.mid_slew(2, 4) = middle * 1.0258;
    samples.centre(2, 3) = (samples.on_grid(2, 3) + samples.on_grid(3, 3) + samples.on_grid(2, 4) + samples.on_grid(3, 4)) / 4;
    std::set<size_t> slews, loads;
    find_gaps(samples, slews, loads);
    EXPECT_EQ(slews, std::set<size_t>{2});
    EXPECT_TRUE(loads.empty());

    samples.mid_slew(2, 4) = middle * 1.0245;
    slews.clear();
    find_gaps(samples, slews, loads);
    EXPECT_TRUE(slews.empty());
}

TEST(Refine, LastLoadIntervalAndTheFloor)
{
    auto samples = bilinear(3, 4);
    samples.on_grid.array() *= 0.1;
    samples.mid_slew.array() *= 0.1;
    samples.mid_load.array() *= 0.1;
    samples.centre.array() *= 0.1;
    // values near 10 ps, where the 1 ps floor is above 2.5%
    samples.mid_load(2, 2) += 0.9e-12;
    std::set<size_t> slews, loads;
    find_gaps(samples, slews, loads);
    EXPECT_TRUE(loads.empty());
    samples.mid_load(2, 2) += 0.2e-12;
    find_gaps(samples, slews, loads);
    EXPECT_EQ(loads, std::set<size_t>{2});
    EXPECT_TRUE(slews.empty());
}

TEST(Refine, CentreSplitsTheAxisThatBendsMoreInBothOrders)
{
    for (bool slew_larger : {true, false}) {
        auto samples = bilinear(3, 3);
        samples.mid_slew(0, 0) *= slew_larger ? 1.02 : 1.01;
        samples.mid_load(0, 0) *= slew_larger ? 1.01 : 1.02;
        samples.centre(0, 0) *= 1.05;
        std::set<size_t> slews, loads;
        find_gaps(samples, slews, loads);
        EXPECT_EQ(slews.size(), slew_larger ? 1u : 0u);
        EXPECT_EQ(loads.size(), slew_larger ? 0u : 1u);
    }
}

TEST(Refine, FailedRunSplitsItsInterval)
{
    auto samples = bilinear(3, 3);
    samples.mid_load(1, 1) = std::nan("");
    std::set<size_t> slews, loads;
    find_gaps(samples, slews, loads);
    EXPECT_EQ(loads, std::set<size_t>{1});
}

TEST(Refine, SplitCentreTakesTheAxisFromTheNominalShape)
{
    auto nominal = bilinear(3, 3);
    nominal.mid_load(1, 1) *= 1.02;
    auto split = bilinear(3, 3);
    split.mid_slew.resize(0, 0);
    split.mid_load.resize(0, 0);
    split.centre(1, 1) *= 1.04;
    std::set<size_t> slews, loads;
    find_gaps(split, slews, loads, &nominal);
    EXPECT_TRUE(slews.empty());
    EXPECT_EQ(loads, std::set<size_t>{1});
    EXPECT_THROW(find_gaps(split, slews, loads), Error);
}
