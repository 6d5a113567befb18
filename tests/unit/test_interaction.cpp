#include "helpers.hpp"
#include "interaction.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace ecmis;
using ecmis::testing::error_of;

namespace {

// the six group splits at 4, 8 and 12 % of 150 nm, then each group alone at 6 %
std::vector<GroupRun> sky130_runs(const Interaction& known)
{
    std::vector<GroupRun> runs;
    for (double half : {3.0, 6.0, 9.0}) {
        runs.push_back({half, -half, 0});
        runs.push_back({-half, half, 0});
    }
    for (double move : {9.0, -9.0}) {
        runs.push_back({move, 0, 0});
        runs.push_back({0, move, 0});
    }
    for (auto& run : runs)
        run.residual = known.value(run.x, run.y);
    return runs;
}

void expect_recovered(const Interaction& known)
{
    double rms = -1;
    Interaction fit = fit_interaction(sky130_runs(known), rms);
    EXPECT_NEAR(fit.a_longer, known.a_longer, 1e-9);
    EXPECT_NEAR(fit.a_shorter, known.a_shorter, 1e-9);
    EXPECT_NEAR(fit.b_longer, known.b_longer, 1e-9);
    EXPECT_NEAR(fit.b_shorter, known.b_shorter, 1e-9);
    EXPECT_NEAR(fit.c, known.c, 1e-9);
    EXPECT_LT(rms, 1e-12);
    EXPECT_GE(rms, 0);
}

}

TEST(Interaction, RecoversSidesLargerThanCross)
{
    expect_recovered({0.004, 0.006, -0.002, 0.003, 0.001});
}

TEST(Interaction, RecoversCrossLargerThanSides)
{
    expect_recovered({0.0015, -0.0007, 0.0004, -0.0011, 0.02});
}

TEST(Interaction, ValueTakesTheSideOfEachSign)
{
    Interaction terms{0.004, 0.006, -0.002, 0.003, 0.001};
    EXPECT_DOUBLE_EQ(terms.value(3, 0), 0.004 * 9);
    EXPECT_DOUBLE_EQ(terms.value(-3, 0), 0.006 * 9);
    EXPECT_DOUBLE_EQ(terms.value(0, 3), -0.002 * 9);
    EXPECT_DOUBLE_EQ(terms.value(0, -3), 0.003 * 9);
    EXPECT_DOUBLE_EQ(terms.value(3, -6), 0.004 * 9 + 0.003 * 36 - 0.001 * 18);
    EXPECT_DOUBLE_EQ(terms.value(-6, 3), 0.006 * 36 - 0.002 * 9 - 0.001 * 18);
    EXPECT_EQ(terms.value(0, 0), 0);
}

TEST(Interaction, RmsOfTheFit)
{
    Interaction known{0.004, 0.006, -0.002, 0.003, 0.001};
    auto runs = sky130_runs(known);
    double rms = -1;
    fit_interaction(runs, rms);
    EXPECT_LT(rms, 1e-12);

    runs[2].residual += 0.05;
    fit_interaction(runs, rms);
    EXPECT_GT(rms, 1e-4);
}

TEST(Interaction, Errors)
{
    Interaction known{0.004, 0.006, -0.002, 0.003, 0.001};
    auto runs = sky130_runs(known);
    double rms = 0;

    std::vector<GroupRun> longer_only;
    for (const auto& run : runs)
        if (run.x >= 0)
            longer_only.push_back(run);
    EXPECT_NE(error_of([&] { fit_interaction(longer_only, rms); }).find("a_shorter"), std::string::npos);

    std::vector<GroupRun> four(runs.begin(), runs.begin() + 4);
    EXPECT_NE(error_of([&] { fit_interaction(four, rms); }).find("4 runs"), std::string::npos);

    // five runs, but the splits tie the longer side of group 1 to the shorter side of group 2 and to c
    std::vector<GroupRun> tied = {runs[0], runs[2], runs[4], runs[1], runs[6]};
    EXPECT_NE(error_of([&] { fit_interaction(tied, rms); }).find("do not separate"), std::string::npos);

    auto broken = runs;
    broken[5].residual = std::nan("");
    EXPECT_NE(error_of([&] { fit_interaction(broken, rms); }).find("not finite"), std::string::npos);
}
