dly

* supplies
Vdd vdd 0 {vdd}

* far-end strobe pads, 30 ps edges through 50 ohm
* Each code gets one slot: the code changes at the slot start, a 4 GHz strobe pulse
* (rise, then fall 125 ps later) follows 60 ps later, and the slot is long enough for
* the falling edge to leave the strobe buffers at ss with doubled wire load.
Vdqst src_t 0 pwl(
+ 0p 0 60p 0 90p {vddq} 185p {vddq} 215p 0 485p 0 515p {vddq} 610p {vddq}
+ 640p 0 913p 0 943p {vddq} 1038p {vddq} 1068p 0 1345p 0 1375p {vddq} 1470p {vddq}
+ 1500p 0 1779p 0 1809p {vddq} 1904p {vddq} 1934p 0 2217p 0 2247p {vddq} 2342p {vddq}
+ 2372p 0 2658p 0 2688p {vddq} 2783p {vddq} 2813p 0 3102p 0 3132p {vddq} 3227p {vddq}
+ 3257p 0 3550p 0 3580p {vddq} 3675p {vddq} 3705p 0 4000p 0 4030p {vddq} 4125p {vddq}
+ 4155p 0 4454p 0 4484p {vddq} 4579p {vddq} 4609p 0 4911p 0 4941p {vddq} 5036p {vddq}
+ 5066p 0 5371p 0 5401p {vddq} 5496p {vddq} 5526p 0 5835p 0 5865p {vddq} 5960p {vddq}
+ 5990p 0 6301p 0 6331p {vddq} 6426p {vddq} 6456p 0 6771p 0 6801p {vddq} 6896p {vddq}
+ 6926p 0 7244p 0 7274p {vddq} 7369p {vddq} 7399p 0 7720p 0 7750p {vddq} 7845p {vddq}
+ 7875p 0 8200p 0 8230p {vddq} 8325p {vddq} 8355p 0 8682p 0 8712p {vddq} 8807p {vddq}
+ 8837p 0 9168p 0 9198p {vddq} 9293p {vddq} 9323p 0 9657p 0 9687p {vddq} 9782p {vddq}
+ 9812p 0 10149p 0 10179p {vddq} 10274p {vddq} 10304p 0 10645p 0 10675p {vddq} 10770p {vddq}
+ 10800p 0 11143p 0 11173p {vddq} 11268p {vddq} 11298p 0 11645p 0 11675p {vddq} 11770p {vddq}
+ 11800p 0 12150p 0 12180p {vddq} 12275p {vddq} 12305p 0 12658p 0 12688p {vddq} 12783p {vddq}
+ 12813p 0 13170p 0 13200p {vddq} 13295p {vddq} 13325p 0 13684p 0 13714p {vddq} 13809p {vddq}
+ 13839p 0 14202p 0 14232p {vddq} 14327p {vddq} 14357p 0 14723p 0 14753p {vddq} 14848p {vddq}
+ 14878p 0 15247p 0 15277p {vddq} 15372p {vddq} 15402p 0 15775p 0 15805p {vddq} 15900p {vddq}
+ 15930p 0 16305p 0 16335p {vddq} 16430p {vddq} 16460p 0 16839p 0 16869p {vddq} 16964p {vddq}
+ 16994p 0 17376p 0 17406p {vddq} 17501p {vddq} 17531p 0 17916p 0 17946p {vddq} 18041p {vddq}
+ 18071p 0 18460p 0 18490p {vddq} 18585p {vddq} 18615p 0 19006p 0 19036p {vddq} 19131p {vddq}
+ 19161p 0 19556p 0 19586p {vddq} 19681p {vddq} 19711p 0 20109p 0 20139p {vddq} 20234p {vddq}
+ 20264p 0 20665p 0 20695p {vddq} 20790p {vddq} 20820p 0 21225p 0 21255p {vddq} 21350p {vddq}
+ 21380p 0 21787p 0 21817p {vddq} 21912p {vddq} 21942p 0 22353p 0 22383p {vddq} 22478p {vddq}
+ 22508p 0 22922p 0 22952p {vddq} 23047p {vddq} 23077p 0 23494p 0 23524p {vddq} 23619p {vddq}
+ 23649p 0 24070p 0 24100p {vddq} 24195p {vddq} 24225p 0 24648p 0 24678p {vddq} 24773p {vddq}
+ 24803p 0 25230p 0 25260p {vddq} 25355p {vddq} 25385p 0 25815p 0 25845p {vddq} 25940p {vddq}
+ 25970p 0 26403p 0 26433p {vddq} 26528p {vddq} 26558p 0 26995p 0 27025p {vddq} 27120p {vddq}
+ 27150p 0 27589p 0 27619p {vddq} 27714p {vddq} 27744p 0 28187p 0 28217p {vddq} 28312p {vddq}
+ 28342p 0 28788p 0 28818p {vddq} 28913p {vddq} 28943p 0 29392p 0 29422p {vddq} 29517p {vddq}
+ 29547p 0 30000p 0 30030p {vddq} 30125p {vddq} 30155p 0 30610p 0 30640p {vddq} 30735p {vddq}
+ 30765p 0 31224p 0 31254p {vddq} 31349p {vddq} 31379p 0 31841p 0 31871p {vddq} 31966p {vddq}
+ 31996p 0 32461p 0 32491p {vddq} 32586p {vddq} 32616p 0 33085p 0 33115p {vddq} 33210p {vddq}
+ 33240p 0 33711p 0 33741p {vddq} 33836p {vddq} 33866p 0 34341p 0 34371p {vddq} 34466p {vddq}
+ 34496p 0 34974p 0 35004p {vddq} 35099p {vddq} 35129p 0 35610p 0 35640p {vddq} 35735p {vddq}
+ 35765p 0 36250p 0 36280p {vddq} 36375p {vddq} 36405p 0 36892p 0 36922p {vddq} 37017p {vddq}
+ 37047p 0 37538p 0 37568p {vddq} 37663p {vddq} 37693p 0 38187p 0 38217p {vddq} 38312p {vddq}
+ 38342p 0 38839p 0 38869p {vddq} 38964p {vddq} 38994p 0 39495p 0 39525p {vddq} 39620p {vddq}
+ 39650p 0 40153p 0 40183p {vddq} 40278p {vddq} 40308p 0 40815p 0 40845p {vddq} 40940p {vddq}
+ 40970p 0 41480p 0 41510p {vddq} 41605p {vddq} 41635p 0 42148p 0 42178p {vddq} 42273p {vddq}
+ 42303p 0 42820p 0 42850p {vddq} 42945p {vddq} 42975p 0 43494p 0 43524p {vddq} 43619p {vddq}
+ 43649p 0 44172p 0 44202p {vddq} 44297p {vddq} 44327p 0 44853p 0 44883p {vddq} 44978p {vddq}
+ 45008p 0 45537p 0 45567p {vddq} 45662p {vddq} 45692p 0 46225p 0 46255p {vddq} 46350p {vddq}
+ 46380p 0 46915p 0 46945p {vddq} 47040p {vddq} 47070p 0 47609p 0 47639p {vddq} 47734p {vddq}
+ 47764p 0 48306p 0 48336p {vddq} 48431p {vddq} 48461p 0 49006p 0 49036p {vddq} 49131p {vddq}
+ 49161p 0 49710p 0 49740p {vddq} 49835p {vddq} 49865p 0 50416p 0 50446p {vddq} 50541p {vddq}
+ 50571p 0 51126p 0 51156p {vddq} 51251p {vddq} 51281p 0 51839p 0 51869p {vddq} 51964p {vddq}
+ 51994p 0 52555p 0 52585p {vddq} 52680p {vddq} 52710p 0 53275p 0 53305p {vddq} 53400p {vddq}
+ 53430p 0 53997p 0 54027p {vddq} 54122p {vddq} 54152p 0 54723p 0 54753p {vddq} 54848p {vddq}
+ 54878p 0 55452p 0 55482p {vddq} 55577p {vddq} 55607p 0 56184p 0 56214p {vddq} 56309p {vddq}
+ 56339p 0 56920p 0 56950p {vddq} 57045p {vddq} 57075p 0 57658p 0 57688p {vddq} 57783p {vddq}
+ 57813p 0 58400p 0 58430p {vddq} 58525p {vddq} 58555p 0 59145p 0 59175p {vddq} 59270p {vddq}
+ 59300p 0 59893p 0 59923p {vddq} 60018p {vddq} 60048p 0 60645p 0 60675p {vddq} 60770p {vddq}
+ 60800p 0 61399p 0 61429p {vddq} 61524p {vddq} 61554p 0 62157p 0 62187p {vddq} 62282p {vddq}
+ 62312p 0 62918p 0 62948p {vddq} 63043p {vddq} 63073p 0 63682p 0 63712p {vddq} 63807p {vddq}
+ 63837p 0 64450p 0 64480p {vddq} 64575p {vddq} 64605p 0 65220p 0 65250p {vddq} 65345p {vddq}
+ 65375p 0 65994p 0 66024p {vddq} 66119p {vddq} 66149p 0 66771p 0 66801p {vddq} 66896p {vddq}
+ 66926p 0 67551p 0 67581p {vddq} 67676p {vddq} 67706p 0 68335p 0 68365p {vddq} 68460p {vddq}
+ 68490p 0 69121p 0 69151p {vddq} 69246p {vddq} 69276p 0 69911p 0 69941p {vddq} 70036p {vddq}
+ 70066p 0 70704p 0 70734p {vddq} 70829p {vddq} 70859p 0 71500p 0 71530p {vddq} 71625p {vddq}
+ 71655p 0 72300p 0 72330p {vddq} 72425p {vddq} 72455p 0 73102p 0 73132p {vddq} 73227p {vddq}
+ 73257p 0 73908p 0 73938p {vddq} 74033p {vddq} 74063p 0 74717p 0 74747p {vddq} 74842p {vddq}
+ 74872p 0 75529p 0 75559p {vddq} 75654p {vddq} 75684p 0 76345p 0 76375p {vddq} 76470p {vddq}
+ 76500p 0 77163p 0 77193p {vddq} 77288p {vddq} 77318p 0 77985p 0 78015p {vddq} 78110p {vddq}
+ 78140p 0 78810p 0 78840p {vddq} 78935p {vddq} 78965p 0 79638p 0 79668p {vddq} 79763p {vddq}
+ 79793p 0)
Vdqsc src_c 0 pwl(
+ 0p {vddq} 60p {vddq} 90p 0 185p 0 215p {vddq} 485p {vddq} 515p 0 610p 0
+ 640p {vddq} 913p {vddq} 943p 0 1038p 0 1068p {vddq} 1345p {vddq} 1375p 0 1470p 0
+ 1500p {vddq} 1779p {vddq} 1809p 0 1904p 0 1934p {vddq} 2217p {vddq} 2247p 0 2342p 0
+ 2372p {vddq} 2658p {vddq} 2688p 0 2783p 0 2813p {vddq} 3102p {vddq} 3132p 0 3227p 0
+ 3257p {vddq} 3550p {vddq} 3580p 0 3675p 0 3705p {vddq} 4000p {vddq} 4030p 0 4125p 0
+ 4155p {vddq} 4454p {vddq} 4484p 0 4579p 0 4609p {vddq} 4911p {vddq} 4941p 0 5036p 0
+ 5066p {vddq} 5371p {vddq} 5401p 0 5496p 0 5526p {vddq} 5835p {vddq} 5865p 0 5960p 0
+ 5990p {vddq} 6301p {vddq} 6331p 0 6426p 0 6456p {vddq} 6771p {vddq} 6801p 0 6896p 0
+ 6926p {vddq} 7244p {vddq} 7274p 0 7369p 0 7399p {vddq} 7720p {vddq} 7750p 0 7845p 0
+ 7875p {vddq} 8200p {vddq} 8230p 0 8325p 0 8355p {vddq} 8682p {vddq} 8712p 0 8807p 0
+ 8837p {vddq} 9168p {vddq} 9198p 0 9293p 0 9323p {vddq} 9657p {vddq} 9687p 0 9782p 0
+ 9812p {vddq} 10149p {vddq} 10179p 0 10274p 0 10304p {vddq} 10645p {vddq} 10675p 0 10770p 0
+ 10800p {vddq} 11143p {vddq} 11173p 0 11268p 0 11298p {vddq} 11645p {vddq} 11675p 0 11770p 0
+ 11800p {vddq} 12150p {vddq} 12180p 0 12275p 0 12305p {vddq} 12658p {vddq} 12688p 0 12783p 0
+ 12813p {vddq} 13170p {vddq} 13200p 0 13295p 0 13325p {vddq} 13684p {vddq} 13714p 0 13809p 0
+ 13839p {vddq} 14202p {vddq} 14232p 0 14327p 0 14357p {vddq} 14723p {vddq} 14753p 0 14848p 0
+ 14878p {vddq} 15247p {vddq} 15277p 0 15372p 0 15402p {vddq} 15775p {vddq} 15805p 0 15900p 0
+ 15930p {vddq} 16305p {vddq} 16335p 0 16430p 0 16460p {vddq} 16839p {vddq} 16869p 0 16964p 0
+ 16994p {vddq} 17376p {vddq} 17406p 0 17501p 0 17531p {vddq} 17916p {vddq} 17946p 0 18041p 0
+ 18071p {vddq} 18460p {vddq} 18490p 0 18585p 0 18615p {vddq} 19006p {vddq} 19036p 0 19131p 0
+ 19161p {vddq} 19556p {vddq} 19586p 0 19681p 0 19711p {vddq} 20109p {vddq} 20139p 0 20234p 0
+ 20264p {vddq} 20665p {vddq} 20695p 0 20790p 0 20820p {vddq} 21225p {vddq} 21255p 0 21350p 0
+ 21380p {vddq} 21787p {vddq} 21817p 0 21912p 0 21942p {vddq} 22353p {vddq} 22383p 0 22478p 0
+ 22508p {vddq} 22922p {vddq} 22952p 0 23047p 0 23077p {vddq} 23494p {vddq} 23524p 0 23619p 0
+ 23649p {vddq} 24070p {vddq} 24100p 0 24195p 0 24225p {vddq} 24648p {vddq} 24678p 0 24773p 0
+ 24803p {vddq} 25230p {vddq} 25260p 0 25355p 0 25385p {vddq} 25815p {vddq} 25845p 0 25940p 0
+ 25970p {vddq} 26403p {vddq} 26433p 0 26528p 0 26558p {vddq} 26995p {vddq} 27025p 0 27120p 0
+ 27150p {vddq} 27589p {vddq} 27619p 0 27714p 0 27744p {vddq} 28187p {vddq} 28217p 0 28312p 0
+ 28342p {vddq} 28788p {vddq} 28818p 0 28913p 0 28943p {vddq} 29392p {vddq} 29422p 0 29517p 0
+ 29547p {vddq} 30000p {vddq} 30030p 0 30125p 0 30155p {vddq} 30610p {vddq} 30640p 0 30735p 0
+ 30765p {vddq} 31224p {vddq} 31254p 0 31349p 0 31379p {vddq} 31841p {vddq} 31871p 0 31966p 0
+ 31996p {vddq} 32461p {vddq} 32491p 0 32586p 0 32616p {vddq} 33085p {vddq} 33115p 0 33210p 0
+ 33240p {vddq} 33711p {vddq} 33741p 0 33836p 0 33866p {vddq} 34341p {vddq} 34371p 0 34466p 0
+ 34496p {vddq} 34974p {vddq} 35004p 0 35099p 0 35129p {vddq} 35610p {vddq} 35640p 0 35735p 0
+ 35765p {vddq} 36250p {vddq} 36280p 0 36375p 0 36405p {vddq} 36892p {vddq} 36922p 0 37017p 0
+ 37047p {vddq} 37538p {vddq} 37568p 0 37663p 0 37693p {vddq} 38187p {vddq} 38217p 0 38312p 0
+ 38342p {vddq} 38839p {vddq} 38869p 0 38964p 0 38994p {vddq} 39495p {vddq} 39525p 0 39620p 0
+ 39650p {vddq} 40153p {vddq} 40183p 0 40278p 0 40308p {vddq} 40815p {vddq} 40845p 0 40940p 0
+ 40970p {vddq} 41480p {vddq} 41510p 0 41605p 0 41635p {vddq} 42148p {vddq} 42178p 0 42273p 0
+ 42303p {vddq} 42820p {vddq} 42850p 0 42945p 0 42975p {vddq} 43494p {vddq} 43524p 0 43619p 0
+ 43649p {vddq} 44172p {vddq} 44202p 0 44297p 0 44327p {vddq} 44853p {vddq} 44883p 0 44978p 0
+ 45008p {vddq} 45537p {vddq} 45567p 0 45662p 0 45692p {vddq} 46225p {vddq} 46255p 0 46350p 0
+ 46380p {vddq} 46915p {vddq} 46945p 0 47040p 0 47070p {vddq} 47609p {vddq} 47639p 0 47734p 0
+ 47764p {vddq} 48306p {vddq} 48336p 0 48431p 0 48461p {vddq} 49006p {vddq} 49036p 0 49131p 0
+ 49161p {vddq} 49710p {vddq} 49740p 0 49835p 0 49865p {vddq} 50416p {vddq} 50446p 0 50541p 0
+ 50571p {vddq} 51126p {vddq} 51156p 0 51251p 0 51281p {vddq} 51839p {vddq} 51869p 0 51964p 0
+ 51994p {vddq} 52555p {vddq} 52585p 0 52680p 0 52710p {vddq} 53275p {vddq} 53305p 0 53400p 0
+ 53430p {vddq} 53997p {vddq} 54027p 0 54122p 0 54152p {vddq} 54723p {vddq} 54753p 0 54848p 0
+ 54878p {vddq} 55452p {vddq} 55482p 0 55577p 0 55607p {vddq} 56184p {vddq} 56214p 0 56309p 0
+ 56339p {vddq} 56920p {vddq} 56950p 0 57045p 0 57075p {vddq} 57658p {vddq} 57688p 0 57783p 0
+ 57813p {vddq} 58400p {vddq} 58430p 0 58525p 0 58555p {vddq} 59145p {vddq} 59175p 0 59270p 0
+ 59300p {vddq} 59893p {vddq} 59923p 0 60018p 0 60048p {vddq} 60645p {vddq} 60675p 0 60770p 0
+ 60800p {vddq} 61399p {vddq} 61429p 0 61524p 0 61554p {vddq} 62157p {vddq} 62187p 0 62282p 0
+ 62312p {vddq} 62918p {vddq} 62948p 0 63043p 0 63073p {vddq} 63682p {vddq} 63712p 0 63807p 0
+ 63837p {vddq} 64450p {vddq} 64480p 0 64575p 0 64605p {vddq} 65220p {vddq} 65250p 0 65345p 0
+ 65375p {vddq} 65994p {vddq} 66024p 0 66119p 0 66149p {vddq} 66771p {vddq} 66801p 0 66896p 0
+ 66926p {vddq} 67551p {vddq} 67581p 0 67676p 0 67706p {vddq} 68335p {vddq} 68365p 0 68460p 0
+ 68490p {vddq} 69121p {vddq} 69151p 0 69246p 0 69276p {vddq} 69911p {vddq} 69941p 0 70036p 0
+ 70066p {vddq} 70704p {vddq} 70734p 0 70829p 0 70859p {vddq} 71500p {vddq} 71530p 0 71625p 0
+ 71655p {vddq} 72300p {vddq} 72330p 0 72425p 0 72455p {vddq} 73102p {vddq} 73132p 0 73227p 0
+ 73257p {vddq} 73908p {vddq} 73938p 0 74033p 0 74063p {vddq} 74717p {vddq} 74747p 0 74842p 0
+ 74872p {vddq} 75529p {vddq} 75559p 0 75654p 0 75684p {vddq} 76345p {vddq} 76375p 0 76470p 0
+ 76500p {vddq} 77163p {vddq} 77193p 0 77288p 0 77318p {vddq} 77985p {vddq} 78015p 0 78110p 0
+ 78140p {vddq} 78810p {vddq} 78840p 0 78935p 0 78965p {vddq} 79638p {vddq} 79668p 0 79763p 0
+ 79793p {vddq})
Rdqst src_t dqs_t 50
Rdqsc src_c dqs_c 50
Cpadt dqs_t 0 {150f*cscale}
Cpadc dqs_c 0 {150f*cscale}

* receiver, with a dummy matching the delay line input on clkb
Xrx dqs_t dqs_c clk clkb vdd 0 rx_strobe
Cclk clk 0 {0.15f*cscale*wscale}
Cclkb clkb 0 {0.15f*cscale*wscale}
Nndum clkb_dummy clkb 0 0 nmos_lvt l=20n nfin=1
Npdum clkb_dummy clkb vdd vdd pmos_lvt l=20n nfin=1
Cdum clkb_dummy 0 {0.5f*cscale*wscale}

* delay code from the logic, in delay order with the coarse tap in Gray code
Vcode6 code6_src 0 pwl(
+ 0p 0 33651p 0 33671p {vdd})
Vcode5 code5_src 0 pwl(
+ 0p 0 15187p 0 15207p {vdd} 55392p {vdd} 55412p 0)
Vcode4 code4_src 0 pwl(
+ 0p 0 7184p 0 7204p {vdd} 24010p {vdd} 24030p 0 44112p 0 44132p {vdd} 67491p {vdd}
+ 67511p 0)
Vcode3 code3_src 0 pwl(
+ 0p 0 3490p 0 3510p {vdd} 11083p {vdd} 11103p 0 19496p 0 19516p {vdd} 28728p {vdd}
+ 28748p 0 38779p 0 38799p {vdd} 49650p {vdd} 49670p 0 61339p 0 61359p {vdd} 73848p {vdd}
+ 73868p 0)
Vcode2 code2_src 0 pwl(
+ 0p 0 1719p 0 1739p {vdd} 3490p {vdd} 3510p 0 5311p 0 5331p {vdd} 7184p {vdd}
+ 7204p 0 9108p 0 9128p {vdd} 11083p {vdd} 11103p 0 13110p 0 13130p {vdd} 15187p {vdd}
+ 15207p 0 17316p 0 17336p {vdd} 19496p {vdd} 19516p 0 21727p 0 21747p {vdd} 24010p {vdd}
+ 24030p 0 26343p 0 26363p {vdd} 28728p {vdd} 28748p 0 31164p 0 31184p {vdd} 33651p {vdd}
+ 33671p 0 36190p 0 36210p {vdd} 38779p {vdd} 38799p 0 41420p 0 41440p {vdd} 44112p {vdd}
+ 44132p 0 46855p 0 46875p {vdd} 49650p {vdd} 49670p 0 52495p 0 52515p {vdd} 55392p {vdd}
+ 55412p 0 58340p 0 58360p {vdd} 61339p {vdd} 61359p 0 64390p 0 64410p {vdd} 67491p {vdd}
+ 67511p 0 70644p 0 70664p {vdd} 73848p {vdd} 73868p 0 77103p 0 77123p {vdd})
Vcode1 code1_src 0 pwl(
+ 0p 0 853p 0 873p {vdd} 1719p {vdd} 1739p 0 2598p 0 2618p {vdd} 3490p {vdd}
+ 3510p 0 4394p 0 4414p {vdd} 5311p {vdd} 5331p 0 6241p 0 6261p {vdd} 7184p {vdd}
+ 7204p 0 8140p 0 8160p {vdd} 9108p {vdd} 9128p 0 10089p 0 10109p {vdd} 11083p {vdd}
+ 11103p 0 12090p 0 12110p {vdd} 13110p {vdd} 13130p 0 14142p 0 14162p {vdd} 15187p {vdd}
+ 15207p 0 16245p 0 16265p {vdd} 17316p {vdd} 17336p 0 18400p 0 18420p {vdd} 19496p {vdd}
+ 19516p 0 20605p 0 20625p {vdd} 21727p {vdd} 21747p 0 22862p 0 22882p {vdd} 24010p {vdd}
+ 24030p 0 25170p 0 25190p {vdd} 26343p {vdd} 26363p 0 27529p 0 27549p {vdd} 28728p {vdd}
+ 28748p 0 29940p 0 29960p {vdd} 31164p {vdd} 31184p 0 32401p 0 32421p {vdd} 33651p {vdd}
+ 33671p 0 34914p 0 34934p {vdd} 36190p {vdd} 36210p 0 37478p 0 37498p {vdd} 38779p {vdd}
+ 38799p 0 40093p 0 40113p {vdd} 41420p {vdd} 41440p 0 42760p 0 42780p {vdd} 44112p {vdd}
+ 44132p 0 45477p 0 45497p {vdd} 46855p {vdd} 46875p 0 48246p 0 48266p {vdd} 49650p {vdd}
+ 49670p 0 51066p 0 51086p {vdd} 52495p {vdd} 52515p 0 53937p 0 53957p {vdd} 55392p {vdd}
+ 55412p 0 56860p 0 56880p {vdd} 58340p {vdd} 58360p 0 59833p 0 59853p {vdd} 61339p {vdd}
+ 61359p 0 62858p 0 62878p {vdd} 64390p {vdd} 64410p 0 65934p 0 65954p {vdd} 67491p {vdd}
+ 67511p 0 69061p 0 69081p {vdd} 70644p {vdd} 70664p 0 72240p 0 72260p {vdd} 73848p {vdd}
+ 73868p 0 75469p 0 75489p {vdd} 77103p {vdd} 77123p 0 78750p 0 78770p {vdd})
Vcode0 code0_src 0 pwl(
+ 0p 0 425p 0 445p {vdd} 853p {vdd} 873p 0 1285p 0 1305p {vdd} 1719p {vdd}
+ 1739p 0 2157p 0 2177p {vdd} 2598p {vdd} 2618p 0 3042p 0 3062p {vdd} 3490p {vdd}
+ 3510p 0 3940p 0 3960p {vdd} 4394p {vdd} 4414p 0 4851p 0 4871p {vdd} 5311p {vdd}
+ 5331p 0 5775p 0 5795p {vdd} 6241p {vdd} 6261p 0 6711p 0 6731p {vdd} 7184p {vdd}
+ 7204p 0 7660p 0 7680p {vdd} 8140p {vdd} 8160p 0 8622p 0 8642p {vdd} 9108p {vdd}
+ 9128p 0 9597p 0 9617p {vdd} 10089p {vdd} 10109p 0 10585p 0 10605p {vdd} 11083p {vdd}
+ 11103p 0 11585p 0 11605p {vdd} 12090p {vdd} 12110p 0 12598p 0 12618p {vdd} 13110p {vdd}
+ 13130p 0 13624p 0 13644p {vdd} 14142p {vdd} 14162p 0 14663p 0 14683p {vdd} 15187p {vdd}
+ 15207p 0 15715p 0 15735p {vdd} 16245p {vdd} 16265p 0 16779p 0 16799p {vdd} 17316p {vdd}
+ 17336p 0 17856p 0 17876p {vdd} 18400p {vdd} 18420p 0 18946p 0 18966p {vdd} 19496p {vdd}
+ 19516p 0 20049p 0 20069p {vdd} 20605p {vdd} 20625p 0 21165p 0 21185p {vdd} 21727p {vdd}
+ 21747p 0 22293p 0 22313p {vdd} 22862p {vdd} 22882p 0 23434p 0 23454p {vdd} 24010p {vdd}
+ 24030p 0 24588p 0 24608p {vdd} 25170p {vdd} 25190p 0 25755p 0 25775p {vdd} 26343p {vdd}
+ 26363p 0 26935p 0 26955p {vdd} 27529p {vdd} 27549p 0 28127p 0 28147p {vdd} 28728p {vdd}
+ 28748p 0 29332p 0 29352p {vdd} 29940p {vdd} 29960p 0 30550p 0 30570p {vdd} 31164p {vdd}
+ 31184p 0 31781p 0 31801p {vdd} 32401p {vdd} 32421p 0 33025p 0 33045p {vdd} 33651p {vdd}
+ 33671p 0 34281p 0 34301p {vdd} 34914p {vdd} 34934p 0 35550p 0 35570p {vdd} 36190p {vdd}
+ 36210p 0 36832p 0 36852p {vdd} 37478p {vdd} 37498p 0 38127p 0 38147p {vdd} 38779p {vdd}
+ 38799p 0 39435p 0 39455p {vdd} 40093p {vdd} 40113p 0 40755p 0 40775p {vdd} 41420p {vdd}
+ 41440p 0 42088p 0 42108p {vdd} 42760p {vdd} 42780p 0 43434p 0 43454p {vdd} 44112p {vdd}
+ 44132p 0 44793p 0 44813p {vdd} 45477p {vdd} 45497p 0 46165p 0 46185p {vdd} 46855p {vdd}
+ 46875p 0 47549p 0 47569p {vdd} 48246p {vdd} 48266p 0 48946p 0 48966p {vdd} 49650p {vdd}
+ 49670p 0 50356p 0 50376p {vdd} 51066p {vdd} 51086p 0 51779p 0 51799p {vdd} 52495p {vdd}
+ 52515p 0 53215p 0 53235p {vdd} 53937p {vdd} 53957p 0 54663p 0 54683p {vdd} 55392p {vdd}
+ 55412p 0 56124p 0 56144p {vdd} 56860p {vdd} 56880p 0 57598p 0 57618p {vdd} 58340p {vdd}
+ 58360p 0 59085p 0 59105p {vdd} 59833p {vdd} 59853p 0 60585p 0 60605p {vdd} 61339p {vdd}
+ 61359p 0 62097p 0 62117p {vdd} 62858p {vdd} 62878p 0 63622p 0 63642p {vdd} 64390p {vdd}
+ 64410p 0 65160p 0 65180p {vdd} 65934p {vdd} 65954p 0 66711p 0 66731p {vdd} 67491p {vdd}
+ 67511p 0 68275p 0 68295p {vdd} 69061p {vdd} 69081p 0 69851p 0 69871p {vdd} 70644p {vdd}
+ 70664p 0 71440p 0 71460p {vdd} 72240p {vdd} 72260p 0 73042p 0 73062p {vdd} 73848p {vdd}
+ 73868p 0 74657p 0 74677p {vdd} 75469p {vdd} 75489p 0 76285p 0 76305p {vdd} 77103p {vdd}
+ 77123p 0 77925p 0 77945p {vdd} 78750p {vdd} 78770p 0 79578p 0 79598p {vdd})
Rc6 code6_src code6 1k
Rc5 code5_src code5 1k
Rc4 code4_src code4 1k
Rc3 code3_src code3 1k
Rc2 code2_src code2 1k
Rc1 code1_src code1 1k
Rc0 code0_src code0 1k

* delay line and strobe buffers
Xdl clk code6 code5 code4 code3 code2 code1 code0 dly_out dly_outb vdd 0 rx_dlyline
Cdo dly_out 0 {0.15f*cscale*wscale}
Cdob dly_outb 0 {0.15f*cscale*wscale}
Xbt dly_out strobe vdd 0 rx_clkbuf
Xbc dly_outb strobeb vdd 0 rx_clkbuf

* strobe loads: 18 sampler clocks of 1 fF, 45 fF of route, the byte divider clock
* input on the true phase and a copy of it on the complement
Csmpt strobe 0 18f
Csmpc strobeb 0 18f
Croutet strobe 0 {45f*cscale*wscale}
Croutec strobeb 0 {45f*cscale*wscale}
Cdivt strobe 0 1.5f
Cdivc strobeb 0 1.5f

* Direct Newton and gmin stepping fail on the long inverter chain, so the operating
* point goes straight to source stepping in fine steps. The 10 Gohm shunts give the
* off stack nodes of the select decode a DC path. The whole sweep is one transient,
* because that operating point still fails on some codes at ff.
.options noopiter gminsteps=0 srcsteps=40 rshunt=1e10

* Start the receiver bias nodes near mid-rail, because with full-swing pads one half
* of each pair is off and source stepping can run away on those nodes.
.nodeset v(xrx.bias_t)=0.35 v(xrx.bias_c)=0.35
.control
set noaskquit
let vd = @vdd[dc]
let half = vd/2
save v(dqs_t) v(dqs_c) v(strobe) v(strobeb)

* A 2 ps step limit moved no step by more than 0.05 ps against 1 ps on the first six
* codes at tt, at half the run time.
tran 1p 80410p 0 2p

* one strobe pulse a code
let rise_ps = vector(128)
let fall_ps = vector(128)
let failed = 0
echo "# k rise_ps fall_ps" > dly_table.txt
let k = 0
while k < 128
  let n = k + 1
  let t_in_r = -1
  let t_in_f = -1
  let t_out_r = -1
  let t_outb_r = -1
  meas tran m_in_r when v(dqs_t)=v(dqs_c) rise=$&n
  meas tran m_in_f when v(dqs_t)=v(dqs_c) fall=$&n
  let t_in_r = m_in_r
  let t_in_f = m_in_f
  meas tran m_out_r when v(strobe)=$&half rise=1 td=$&t_in_r
  meas tran m_outb_r when v(strobeb)=$&half rise=1 td=$&t_in_f
  let t_out_r = m_out_r
  let t_outb_r = m_outb_r
  if t_in_r < 0 or t_in_f < 0 or t_out_r < 0 or t_outb_r < 0
    let failed = failed + 1
    echo "code $&k: no measurement"
  end
  let rise_ps[k] = (t_out_r - t_in_r)*1e12
  let fall_ps[k] = (t_outb_r - t_in_f)*1e12
  let rise_now = rise_ps[k]
  let fall_now = fall_ps[k]
  echo "$&k $&rise_now $&fall_now" >> dly_table.txt
  let k = k + 1
end

* figures, only when every code was measured
if failed > 0
  echo "dly: $&failed codes failed to measure, no figures"
  quit 1
end
let rise_step = rise_ps[1,127] - rise_ps[0,126]
let fall_step = fall_ps[1,127] - fall_ps[0,126]
let range_ps = min(rise_ps[127] - rise_ps[0], fall_ps[127] - fall_ps[0])
let max_step_ps = max(vecmax(rise_step), vecmax(fall_step))
let min_step_ps = min(vecmin(rise_step), vecmin(fall_step))
let tap_ps = (rise_ps[120] - rise_ps[0] + fall_ps[120] - fall_ps[0])/30
let fine_sum = 0
let c = 0
while c < 16
  let fine_sum = fine_sum + rise_ps[8*c + 7] - rise_ps[8*c] + fall_ps[8*c + 7] - fall_ps[8*c]
  let c = c + 1
end
let fine_ps = fine_sum/224
let delay0_ps = rise_ps[0]
echo "range_ps = $&range_ps"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "tap_ps = $&tap_ps"
echo "fine_ps = $&fine_ps"
echo "delay0_ps = $&delay0_ps"
.endc
.end
