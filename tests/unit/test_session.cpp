#include "session.hpp"

#include <gtest/gtest.h>

using namespace ecmis;

namespace {

Point inverter_point(const std::string& id, double slew, bool impossible = false)
{
    Point point;
    point.id = id;
    point.sources["va"] = "0 0 1n 0 " + format_number(1e-9 + slew) + " 1.8";
    point.capacitors["cl"] = 10e-15;
    point.stop = 5e-9;
    point.max_step = 10e-12;
    point.measures.push_back({"d", "trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1"});
    if (impossible)
        point.measures.push_back({"never", "trig v(a) val=0.9 rise=3 targ v(y) val=0.9 fall=1"});
    return point;
}

SessionSetup inverter_setup(const std::string& name, const std::vector<std::string>& readbacks)
{
    SessionSetup setup;
    setup.cell = "inverter";
    setup.corner = "test";
    setup.shared = read_text(project_root() / "tests/cases/session/binned_inverter.sp");
    setup.spiceinit = {"set num_threads=1"};
    setup.readbacks = readbacks;
    setup.run_folder = fs::temp_directory_path() / ("ecmis_session_" + name);
    setup.cache_folder = setup.run_folder / "cache";
    fs::remove_all(setup.run_folder);
    return setup;
}

}

TEST(Session, FailedResetThenGoodSplit)
{
    auto setup = inverter_setup("reset", {"lpar"});
    std::vector<Block> blocks = {
        {"good", {{"lpar", 1.5e-6}}, {inverter_point("p1", 100e-12)}},
        {"short", {{"lpar", 0.5e-6}}, {inverter_point("p1", 100e-12)}},
        {"after", {{"lpar", 1.8e-6}}, {inverter_point("p1", 100e-12)}},
    };
    SessionCounts counts;
    auto results = run_blocks(setup, blocks, counts);
    ASSERT_EQ(results.size(), 3u);
    EXPECT_TRUE(results[0].ok);
    EXPECT_TRUE(results[0].points.at("p1").ok);
    EXPECT_FALSE(results[1].ok);
    EXPECT_TRUE(results[1].points.empty() || !results[1].points.at("p1").ok);
    ASSERT_TRUE(results[2].ok) << results[2].reason;
    ASSERT_TRUE(results[2].points.at("p1").ok) << results[2].points.at("p1").reason;
    EXPECT_EQ(counts.sessions, 2);
    // a longer channel is slower, so the value is the new circuit's and not a rerun of the old
    EXPECT_GT(results[2].points.at("p1").values.at("d"), results[0].points.at("p1").values.at("d"));

    SessionCounts again;
    auto cached = run_blocks(setup, blocks, again);
    EXPECT_EQ(again.cached_blocks, 2);
    EXPECT_DOUBLE_EQ(cached[0].points.at("p1").values.at("d"), results[0].points.at("p1").values.at("d"));
}

TEST(Session, UnknownParameterGivesNoValue)
{
    auto setup = inverter_setup("unknown", {"lpar", "dl_nokit"});
    std::vector<Block> blocks = {{"one", {{"lpar", 1.5e-6}, {"dl_nokit", 6e-9}}, {inverter_point("p1", 100e-12)}}};
    SessionCounts counts;
    auto results = run_blocks(setup, blocks, counts);
    EXPECT_FALSE(results[0].ok);
    for (const auto& [id, point] : results[0].points)
        EXPECT_FALSE(point.ok);
}

TEST(Session, FailedMeasurementGivesNoValueToThatPointOnly)
{
    auto setup = inverter_setup("measure", {"lpar"});
    std::vector<Block> blocks = {{"one", {{"lpar", 1.5e-6}}, {inverter_point("bad", 100e-12, true), inverter_point("good", 200e-12)}}};
    SessionCounts counts;
    auto results = run_blocks(setup, blocks, counts);
    ASSERT_TRUE(results[0].ok) << results[0].reason;
    EXPECT_FALSE(results[0].points.at("bad").ok);
    EXPECT_TRUE(results[0].points.at("bad").values.empty());
    ASSERT_TRUE(results[0].points.at("good").ok) << results[0].points.at("good").reason;
    EXPECT_GT(results[0].points.at("good").values.at("d"), 10e-12);
}

TEST(Session, ReadBackMismatchRejectsThePoint)
{
    std::vector<Block> blocks = {{"one", {{"lpar", 1.5e-6}}, {inverter_point("p1", 100e-12)}}};
    std::vector<std::pair<char, std::string>> lines = {
        {'o', "@@split one"}, {'o', "@@point p1"}, {'o', "d = 5.0e-11 targ= 1 trig= 1"}, {'o', "rb0 = 1.4e-06"},
        {'o', "@@end p1"}, {'o', "@@done one"}};
    auto results = parse_session(lines, blocks, {"lpar"});
    EXPECT_TRUE(results[0].ok);
    EXPECT_FALSE(results[0].points.at("p1").ok);
    lines[3].second = "rb0 = 1.5e-06";
    EXPECT_TRUE(parse_session(lines, blocks, {"lpar"})[0].points.at("p1").ok);
    lines.insert(lines.begin() + 3, {'o', "d = 6.0e-11"});
    EXPECT_FALSE(parse_session(lines, blocks, {"lpar"})[0].points.at("p1").ok);
}

TEST(Session, StderrLineInSplitFailsTheSplit)
{
    std::vector<Block> blocks = {{"one", {{"lpar", 1.5e-6}}, {inverter_point("p1", 100e-12)}}};
    std::vector<std::pair<char, std::string>> lines = {
        {'o', "@@split one"}, {'o', "@@point p1"}, {'o', "d = 5.0e-11"}, {'o', "rb0 = 1.5e-06"}, {'o', "@@end p1"}, {'o', "@@done one"},
        {'e', "@@split one"}, {'e', "Error: Timestep too small"}, {'e', "@@done one"}};
    EXPECT_FALSE(parse_session(lines, blocks, {"lpar"})[0].ok);
    lines.erase(lines.begin() + 7);
    EXPECT_TRUE(parse_session(lines, blocks, {"lpar"})[0].ok);
    lines.insert(lines.begin() + 6, {'e', "Warning: before any split"});
    EXPECT_FALSE(parse_session(lines, blocks, {"lpar"})[0].ok);
}

TEST(Session, CompletedGminSteppingIsNoFailure)
{
    std::vector<Block> blocks = {{"one", {{"lpar", 1.5e-6}}, {inverter_point("p1", 100e-12)}}};
    std::vector<std::pair<char, std::string>> lines = {
        {'o', "@@split one"}, {'o', "@@point p1"}, {'o', "d = 5.0e-11"}, {'o', "rb0 = 1.5e-06"}, {'o', "@@end p1"}, {'o', "@@done one"},
        {'e', "@@split one"}, {'e', "Note: Starting dynamic gmin stepping"}, {'e', "Note: Dynamic gmin stepping completed"}, {'e', "@@done one"}};
    EXPECT_TRUE(parse_session(lines, blocks, {"lpar"})[0].ok);
    lines[8] = {'e', "Warning: Dynamic gmin stepping failed"};
    EXPECT_FALSE(parse_session(lines, blocks, {"lpar"})[0].ok);
    lines.erase(lines.begin() + 8);
    EXPECT_FALSE(parse_session(lines, blocks, {"lpar"})[0].ok);
}

// stderr reaches the reader late: a failed measurement still fails only its own point
TEST(Session, StreamsInAnyOrder)
{
    std::vector<Block> blocks = {{"one", {{"lpar", 1.5e-6}}, {inverter_point("p1", 100e-12, true), inverter_point("p2", 100e-12)}},
                                 {"two", {{"lpar", 1.6e-6}}, {inverter_point("p1", 100e-12)}}};
    std::vector<std::pair<char, std::string>> out = {
        {'o', "@@split one"}, {'o', "@@point p1"}, {'o', "d = 5.0e-11"}, {'o', "meas tran never trig v(a) val=0.9 rise=3 failed!"},
        {'o', "rb0 = 1.5e-06"}, {'o', "@@end p1"}, {'o', "@@point p2"}, {'o', "d = 5.1e-11"}, {'o', "rb0 = 1.5e-06"}, {'o', "@@end p2"},
        {'o', "@@done one"}, {'o', "@@split two"}, {'o', "@@point p1"}, {'o', "d = 5.5e-11"}, {'o', "rb0 = 1.6e-06"}, {'o', "@@end p1"},
        {'o', "@@done two"}};
    std::vector<std::pair<char, std::string>> err = {
        {'e', "@@split one"}, {'e', "Error: measure  never  trig(TRIG) : out of interval"}, {'e', "@@done one"}, {'e', "@@split two"},
        {'e', "@@done two"}};
    for (int order = 0; order < 3; ++order) {
        std::vector<std::pair<char, std::string>> lines;
        if (order == 0) {
            lines = out;
            lines.insert(lines.end(), err.begin(), err.end());
        } else if (order == 1) {
            lines = err;
            lines.insert(lines.end(), out.begin(), out.end());
        } else {
            for (size_t k = 0; k < std::max(out.size(), err.size()); ++k) {
                if (k < err.size())
                    lines.push_back(err[k]);
                if (k < out.size())
                    lines.push_back(out[k]);
            }
        }
        auto results = parse_session(lines, blocks, {"lpar"});
        ASSERT_TRUE(results[0].ok) << order << " " << results[0].reason;
        EXPECT_FALSE(results[0].points.at("p1").ok);
        EXPECT_TRUE(results[0].points.at("p2").ok);
        EXPECT_TRUE(results[1].ok);
        EXPECT_TRUE(results[1].points.at("p1").ok);
    }
    err.insert(err.begin() + 2, {'e', "Error: measure  other  trig(TRIG) : out of interval"});
    auto lines = out;
    lines.insert(lines.end(), err.begin(), err.end());
    EXPECT_FALSE(parse_session(lines, blocks, {"lpar"})[0].ok);
}

TEST(Session, CacheKeyFollowsOsdiFiles)
{
    auto file = fs::temp_directory_path() / "ecmis_nokit_model.osdi";
    write_text(file, "first");
    auto setup = inverter_setup("osdi", {"lpar"});
    setup.spiceinit.push_back("osdi '" + file.string() + "'");
    Block block{"one", {{"lpar", 1.5e-6}}, {inverter_point("p1", 100e-12)}};
    auto before = cache_key(setup, block, "ngspice-45");
    write_text(file, "second");
    EXPECT_NE(cache_key(setup, block, "ngspice-45"), before);
    EXPECT_NE(cache_key(setup, block, "ngspice-46"), cache_key(setup, block, "ngspice-45"));
    fs::remove(file);
    EXPECT_THROW(cache_key(setup, block, "ngspice-45"), Error);
}

TEST(Session, ErrorExitStatusFailsTheSplits)
{
    auto setup = inverter_setup("status", {"lpar"});
    setup.shared = replace_all(setup.shared, "quit\n", "quit 3\n");
    setup.restarts = 1;
    std::vector<Block> blocks = {{"one", {{"lpar", 1.5e-6}}, {inverter_point("p1", 100e-12)}},
                                 {"two", {{"lpar", 1.6e-6}}, {inverter_point("p1", 100e-12)}},
                                 {"three", {{"lpar", 1.7e-6}}, {inverter_point("p1", 100e-12)}}};
    SessionCounts counts;
    auto results = run_blocks(setup, blocks, counts);
    for (const auto& result : results) {
        EXPECT_FALSE(result.ok) << result.split;
        for (const auto& [id, point] : result.points)
            EXPECT_FALSE(point.ok);
    }
    EXPECT_NE(results[0].reason.find("status 3"), std::string::npos);
    EXPECT_EQ(counts.sessions, 2);
    EXPECT_EQ(counts.cached_blocks, 0);
    EXPECT_TRUE(fs::is_empty(setup.cache_folder));
}

TEST(Session, ParallelSessionsKeepTheOrderAndTheFailures)
{
    auto serial = inverter_setup("serial", {"lpar"});
    auto parallel = inverter_setup("parallel", {"lpar"});
    parallel.parallel = 3;
    std::vector<Block> blocks;
    for (int k = 0; k < 5; ++k)
        blocks.push_back({"s" + std::to_string(k), {{"lpar", (1.2 + 0.1 * k) * 1e-6}}, {inverter_point("p1", 100e-12)}});
    blocks.push_back({"short", {{"lpar", 0.5e-6}}, {inverter_point("p1", 100e-12)}});
    SessionCounts one, three;
    auto first = run_blocks(serial, blocks, one);
    auto second = run_blocks(parallel, blocks, three);
    ASSERT_EQ(second.size(), blocks.size());
    for (size_t k = 0; k + 1 < blocks.size(); ++k) {
        EXPECT_EQ(second[k].split, blocks[k].split);
        ASSERT_TRUE(second[k].ok) << second[k].reason;
        EXPECT_DOUBLE_EQ(second[k].points.at("p1").values.at("d"), first[k].points.at("p1").values.at("d"));
    }
    EXPECT_FALSE(second.back().ok);
    EXPECT_TRUE(fs::exists(parallel.run_folder / "part2"));
    EXPECT_EQ(three.transients, one.transients);
}
